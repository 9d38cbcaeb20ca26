namespace eval startup {}

# time after enable until every branch stays within a share of its final current, in seconds;
# a branch whose final current is under minimum never started, which is an error
proc startup::time {times columns t_enable t_final share minimum} {
    if {[llength $columns] == 0} {
        error "no branches"
    }
    foreach {name number} [list share $share minimum $minimum] {
        if {![string is double -strict $number] || !($number > 0)} {
            error "bad $name: $number"
        }
    }
    set worst 0.0
    set index 0
    foreach values $columns {
        incr index
        if {![string is double -strict $t_final]} {
            error "bad t_final: $t_final"
        }
        set final [settle::at $times $values $t_final]
        if {![string is double -strict $final] || !(abs($final) >= $minimum)} {
            error "branch $index never starts: $final at $t_final s"
        }
        set time [settle::time $times $values $t_enable $t_final [expr {$share * abs($final)}]]
        set worst [expr {max($worst, $time)}]
    }
    return $worst
}
