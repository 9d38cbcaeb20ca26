namespace eval text {}

proc text::load {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc text::save {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
