# Full Magic DRC of a GDS file.  Env: GDS=<file> TOP=<top cell>
# Prints  DRCCOUNT <n>  (from `drc list count total`) and one  DRCWHY <n> <message>  per rule.
gds read $::env(GDS)
load $::env(TOP)
select top cell
expand
drc style drc(full)
drc check
drc catchup
puts "DRCCOUNT [drc list count total]"
foreach {msg boxes} [drc listall why] {
    puts "DRCWHY [llength $boxes] $msg"
}
quit -noprompt
