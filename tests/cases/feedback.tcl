# Test stub: sg13_lv_nmos_draw draws the device and leaves one feedback entry.
rename sg13g2::sg13_lv_nmos_draw sg13g2::stub_lv_nmos_draw
proc sg13g2::sg13_lv_nmos_draw {parameters} {
    sg13g2::stub_lv_nmos_draw $parameters
    box values 0um 0um 0.1um 0.1um
    feedback add "stub: planted feedback" medium
}
