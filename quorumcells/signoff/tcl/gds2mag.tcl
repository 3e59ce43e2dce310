# GDS -> Magic .mag with the port order of the pins sidecar.
# Sourced by quorumcells.signoff.gds2mag (Magic batch, sky130A.magicrc).
# In:  qc(gds)   absolute path of the cell's GDS
#      qc(top)   top cell name, qc12t__<cell>
#      qc(mag)   absolute path of the .mag to write
#      qc(ports) port names in the layout's own declared order
# Out: the .mag; prints QC_PORT <name> <index> for each port, then QC_DONE.

gds maskhints yes
gds read $qc(gds)
if {[lsearch -exact [cellname list allcells] $qc(top)] < 0} {
    error "cell $qc(top) not found in $qc(gds)"
}
load $qc(top)
select top cell

# A label with a pin shape under it (67/16, 68/16, 64/16, 122/16) is read as
# a port; a label without one is a plain label: `port make` turns it into a
# port. `port <name> index <n>` then sets the order extraction writes.
set i 0
foreach p $qc(ports) {
    incr i
    set cur ""
    catch {set cur [port $p index]}
    if {$cur eq ""} {
        if {[catch {findlabel $p} msg]} { error "no label $p: $msg" }
        if {[catch {port make $i} msg]} { error "port make $p: $msg" }
    }
    if {[catch {port $p index $i} msg]} { error "port $p index $i: $msg" }
}
# read every index back (a failed `port make` leaves no port of that name)
set i 0
foreach p $qc(ports) {
    incr i
    set got ""
    catch {set got [port $p index]}
    if {$got ne $i} { error "port $p has index '$got', not $i" }
    puts "QC_PORT $p $got"
}
save $qc(mag)
puts "QC_DONE"
