# Extraction of a GDS for LVS and PEX.  Env: GDS, TOP, OUT (directory), MODE (lvs|c|all)
#   <OUT>/<TOP>_lvs.spice     LVS netlist (ext2spice lvs, no parasitics)
#   <OUT>/<TOP>_pex_c.spice   C-only parasitics (hierarchical)
#   <OUT>/<TOP>_pex_rc.spice  full R+C: flattened copy <TOP>_flat, then extresist (recipes s5)
set top $::env(TOP)
set out $::env(OUT)
set mode $::env(MODE)
gds read $::env(GDS)
load $top
select top cell
expand
cd $out
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice -o ${top}_lvs.spice
puts "EXTRACTED ${top}_lvs.spice"
if {$mode eq "lvs"} { quit -noprompt }
ext2spice lvs
ext2spice cthresh 0
ext2spice -o ${top}_pex_c.spice
puts "EXTRACTED ${top}_pex_c.spice"
if {$mode eq "c"} { quit -noprompt }
flatten ${top}_flat
load ${top}_flat
select top cell
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o ${top}_pex_rc.spice
puts "EXTRACTED ${top}_pex_rc.spice"
quit -noprompt
