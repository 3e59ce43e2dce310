# Extraction of one cell's .mag, for LVS or with parasitic capacitance.
# Sourced by quorumcells.signoff.lvs / .pex / .gds2mag (Magic batch).
# In:  qc(mag)   absolute path of the .mag (loaded by path: `load <name>`
#                could find a kit cell of that name first)
#      qc(top)   the cell name the .mag must hold
#      qc(dir)   folder for the .ext files
#      qc(mode)  lvs | pex
#      qc(out)   absolute path of the SPICE netlist to write
# Out: <qc(dir)>/<top>.ext and qc(out); prints QC_DONE.

if {![file readable $qc(mag)]} { error "cannot read $qc(mag)" }
load $qc(mag) -fail
if {[cellname list self] ne $qc(top)} {
    error "loaded cell is '[cellname list self]', not $qc(top)"
}
select top cell
extract path $qc(dir)
extract all
if {$qc(mode) eq "lvs"} {
    ext2spice lvs
} elseif {$qc(mode) eq "pex"} {
    ext2spice format ngspice
    ext2spice subcircuits top on
    ext2spice cthresh 0
    ext2spice short resistor
} else {
    error "unknown mode $qc(mode)"
}
ext2spice -o $qc(out)
if {![file exists $qc(out)]} { error "ext2spice wrote no $qc(out)" }
puts "QC_DONE"
