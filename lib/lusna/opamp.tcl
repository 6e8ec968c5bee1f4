namespace eval lusna::opamp {
    variable ports {VDDA VSS INP INN OUTP OUTN VCM IREF}

    # name model terminals (d g s b for a mosfet, c1 c2 for a capacitor)
    variable topology {
        MPB  pfet_01v8     {IREF  IREF  VDDA VDDA}
        MPT  pfet_01v8     {TAIL  IREF  VDDA VDDA}
        M1   pfet_01v8_lvt {X1    INP   TAIL VDDA}
        M2   pfet_01v8_lvt {X2    INN   TAIL VDDA}
        MD   pfet_01v8_lvt {VDDA  VDDA  VDDA VDDA}
        MPN  pfet_01v8     {NBIAS IREF  VDDA VDDA}
        MNB  nfet_01v8     {NBIAS NBIAS VSS  VSS}
        M3F  nfet_01v8     {X1    NBIAS VSS  VSS}
        M4F  nfet_01v8     {X2    NBIAS VSS  VSS}
        M3   nfet_01v8     {X1    NLOAD VSS  VSS}
        M4   nfet_01v8     {X2    NLOAD VSS  VSS}
        MND  nfet_01v8     {NLOAD NLOAD VSS  VSS}
        MCT1 pfet_01v8     {CT1   IREF  VDDA VDDA}
        MCT2 pfet_01v8     {CT2   IREF  VDDA VDDA}
        MC1  pfet_01v8_lvt {NLOAD INP   CT1  VDDA}
        MC2  pfet_01v8_lvt {X1    VCM   CT1  VDDA}
        MC3  pfet_01v8_lvt {NLOAD INN   CT2  VDDA}
        MC4  pfet_01v8_lvt {X2    VCM   CT2  VDDA}
        M5   nfet_01v8_lvt {OUTP  X1    VSS  VSS}
        M6   nfet_01v8_lvt {OUTN  X2    VSS  VSS}
        M7   pfet_01v8     {OUTP  IREF  VDDA VDDA}
        M8   pfet_01v8     {OUTN  IREF  VDDA VDDA}
        M9   nfet_01v8     {INP   NBIAS VSS  VSS}
        M10  nfet_01v8     {INN   NBIAS VSS  VSS}
        CC1  cap_mim_m3_1  {X1    OUTP}
        CC2  cap_mim_m3_1  {X2    OUTN}
    }
}

# one dict a device: name, model (without the kit prefix), terminals and sizes
proc lusna::opamp::devices {sizes} {
    variable topology
    set result {}
    foreach {name model terminals} $topology {
        if {![dict exists $sizes $name]} {
            error "sizing record has no size for $name"
        }
        lappend result [dict merge [dict get $sizes $name] \
            [dict create name $name model $model terminals $terminals]]
    }
    return $result
}

# reference netlist of the cell, the one the xschem netlist must equal
proc lusna::opamp::spice {devices} {
    variable ports
    set lines [list ".subckt lusna_opamp [join $ports]"]
    foreach device $devices {
        dict with device {
            if {$model eq "cap_mim_m3_1"} {
                lappend lines "X$name [join $terminals] sky130_fd_pr__$model W=$w L=$l MF=$m m=$m"
            } else {
                set total [expr {$w * $nf}]
                lappend lines "X$name [join $terminals] sky130_fd_pr__$model W=$total L=$l nf=$nf m=$m"
            }
        }
    }
    lappend lines ".ends"
    return [join $lines \n]\n
}
