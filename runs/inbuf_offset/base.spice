* the top mirror as built
Xtop X GATE VDD mirror_plvt_top
