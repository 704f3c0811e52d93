# ---------------------------------------------------------------------------
# pkgIndex.tcl  package index of putsizer
# ---------------------------------------------------------------------------
package ifneeded putsizer 0.1 [list apply {{dir} {
    foreach file {preset.tcl writer.tcl sparam.tcl pcomp.tcl runner.tcl corners.tcl char.tcl table.tcl chardoc.tcl bias.tcl biasmodel.tcl biasdoc.tcl size.tcl neutralise.tcl emit.tcl rowsdoc.tcl linearize.tcl loadsweep.tcl dac.tcl} {
        source [file join $dir $file]
    }
    package provide putsizer 0.1
}} $dir]
