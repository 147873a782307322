# Test stub: sg13_lv_nmos_draw paints diffusion and poly only (no contacts, no Metal1).
proc sg13g2::sg13_lv_nmos_draw {parameters} {
    box values 0um 0um 1um 0.5um
    paint ndiff
    box values 0.435um -0.2um 0.565um 0.7um
    paint poly
}
