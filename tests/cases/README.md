# Test cases

`generate.tcl` writes bandpass.txt, thd.txt, settle_above.txt, settle_below.txt, startup_ab.txt,
startup_ba.txt and startup_dead.txt, so those files are generated and are committed with it. Run
`tclsh tests/cases/generate.tcl` after changing it. empty.txt, garbled.txt and complex.txt are written
by hand as bad inputs.
