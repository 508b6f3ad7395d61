* Harness self-test: RC low-pass, R={{r_ohm}} Ohm, C={{c_pF}} pF; pole f = 1/(2 pi R C).
* Uses the kit library so that corner handling is exercised; a kit MiM could be used but an ideal
* RC keeps the expected pole exact.
{{lib}}
.temp {{temp}}
Vin in 0 dc 0 ac 1
R1 in out {{r_ohm}}
C1 out 0 {{c_pF}}p
.control
ac dec 50 1k 1g
meas ac f3db when vdb(out)=-3.0103
let vdc = {{vdd}}
echo "MEAS vdd_seen $&vdc"
quit
.endc
.end
