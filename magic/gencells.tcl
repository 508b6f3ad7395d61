# Generate sky130 device cells with Magic's PDK generators, one GDS per device.
# Run (batch):  GENSPEC=<spec file> GENOUT=<dir> magic -dnull -noconsole \
#                 -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/gencells.tcl < /dev/null
# Spec file: one device per line:  <topname> <gencell proc> key value ...
#   e.g.  mn sky130::sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 7 guard 1
# NOTE: Magic's mosfet 'w' is the width PER FINGER (W_total = w * nf).
# Writes <GENOUT>/<topname>.gds: top cell <topname> holding one instance (origin 0,0) of the
# generated child cell <device>_<hash>.
set out $::env(GENOUT)
set fh [open $::env(GENSPEC) r]
set lines [split [read $fh] "\n"]
close $fh
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    set top [lindex $line 0]
    set gen [lindex $line 1]
    set params [lrange $line 2 end]
    load $top -silent
    box 0 0 0 0
    set inst [magic::gencell $gen XD {*}$params]
    select top cell
    gds write [file join $out ${top}.gds]
    puts "GENCELL $top [instance list celldef $inst]"
}
quit -noprompt
