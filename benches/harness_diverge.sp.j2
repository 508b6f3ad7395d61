* Harness self-test: a deck ngspice cannot solve (a loop of voltage sources), must raise SimError.
{{lib}}
V1 a 0 1
V2 a 0 2
.control
op
quit
.endc
.end
