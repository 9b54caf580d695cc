# device facts of the kit, read by the size reader, the leaf painters, the
# schematic writers and the tilers

namespace eval naptile::kit {
    variable names {sky130A}

    # ngspice library of the benches, under the kit's folder, and the
    # process corners at which every MOS size must simulate
    variable library libs.tech/combined/sky130.lib.spice
    variable corners {tt ss ff sf fs}

    # W and L in um. The largest sizes of a MOS device are not kept here,
    # because naptile::models reads them from the model bins. The L of
    # res_xhigh_po includes 80 nm of each head, so its uhrpoly is 0.35 um
    # long at 0.51.
    variable devices {
        nfet_01v8 {
            model sky130_fd_pr__nfet_01v8
            diff ndiff contact ndc fet nfet well {}
            tap ptap rail VSS rail_use ground
            smallest {0.42 0.15}
        }
        pfet_01v8 {
            model sky130_fd_pr__pfet_01v8
            diff pdiff contact pdc fet pfet well nwell
            tap ntap rail VDD rail_use power
            smallest {0.42 0.15}
        }
        pfet_01v8_lvt {
            model sky130_fd_pr__pfet_01v8_lvt
            diff pdiff contact pdc fet pfetlvt well nwell
            tap ntap rail VDD rail_use power
            smallest {0.42 0.35}
        }
        cap_mim_m3_1 {
            model sky130_fd_pr__cap_mim_m3_1
            smallest {1.0 1.0}
        }
        res_xhigh_po {
            model sky130_fd_pr__res_xhigh_po
            tap ptap
            smallest {0.35 0.51}
            widths {0.35 0.69 1.41 2.85 5.73}
        }
    }

    variable taps {
        ptap {diff psd contact psc well {}}
        ntap {diff nsd contact nsc well nwell}
    }

    # latch-up: every diffusion point lies within this distance, nm, of a
    # tap contact (LU.2, LU.3), as Magic's full rule deck grows it
    variable reach 14915
}

proc naptile::kit::fact {device key} {
    variable devices
    if {![dict exists $devices $device]} {
        error "no device $device in the kit table"
    }
    if {![dict exists $devices $device $key]} {
        error "device $device has no $key"
    }
    return [dict get $devices $device $key]
}

proc naptile::kit::has {device key} {
    variable devices
    return [dict exists $devices $device $key]
}

proc naptile::kit::tap {type key} {
    variable taps
    if {![dict exists $taps $type]} {
        error "no guard ring of type $type ([join [dict keys $taps] { or }])"
    }
    return [dict get $taps $type $key]
}
