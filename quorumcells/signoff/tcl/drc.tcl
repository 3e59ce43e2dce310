# Magic DRC, style drc(full), of one top cell of a GDS file (a context).
# Sourced by quorumcells.signoff.drc (Magic batch, sky130A.magicrc).
# In:  qc(gds) absolute path, qc(top) the top cell
# Out: QC_STYLE <style>, QC_SCALE <um per internal unit>, QC_BOX <bbox>,
#      QC_COUNT <drc list count total>, one QC_ERR <x1> <y1> <x2> <y2> <why>
#      line per error box of `drc listall why`, QC_DONE.
# Without `select top cell` (no box under -dnull) `drc check` checks nothing.

gds maskhints yes
gds read $qc(gds)
if {[lsearch -exact [cellname list allcells] $qc(top)] < 0} {
    error "cell $qc(top) not found in $qc(gds)"
}
load $qc(top)
select top cell
drc style drc(full)
puts "QC_STYLE [drc list style]"
puts "QC_SCALE [cif scale out]"
puts "QC_BOX [box values]"
drc check
drc catchup
puts "QC_COUNT [drc list count total]"
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts "QC_ERR [lindex $b 0] [lindex $b 1] [lindex $b 2] [lindex $b 3] $why"
    }
}
puts "QC_DONE"
