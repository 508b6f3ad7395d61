* opamp_tran: large-signal characterisation (no spec limit): slew rate and output swing.
* vcm = {{vcm}} V, 2.9 uA into ibn (the CAB bias-tree branch), {{cload}} F per output.
* (1) slew: capacitive inverting amplifier, gain -1 (Cs = Cf = 2.5 pF, 10 MOhm across each Cf
*     for DC), differential input step of {{vstep}} V (each side +-{{vstep}}/2 around vcm), 1 ns
*     edges. Slew = differential output slope between 30 % and 70 % of each output step (V/s,
*     sr_pos_v_per_s, sr_neg_v_per_s; differential, i.e. twice the per-side rate).
* (2) swing: resistive inverting amplifier, gain -1 (100 kOhm / 100 kOhm, ideal bench resistors),
*     differential input swept -2.4..+2.4 V; wrdata swing.txt (vid, vod); the Python side reports
*     the differential output range over which the incremental gain stays within 10 % of its
*     value at vid = 0.
{{lib}}
.include {{netlist.opamp}}
.temp {{temp}}
VDD vdd 0 {{vdd}}
VCM vcm 0 {{vcm}}
IB vdd ibn dc 2.9u
* --- slew circuit
XA vdd 0 ap an vcm ibn aop aon opamp
VSTP sp 0 pulse({{vcm - vstep/4}} {{vcm + vstep/4}} 200n 1n 1n 1.5u 4u)
VSTN sn 0 pulse({{vcm + vstep/4}} {{vcm - vstep/4}} 200n 1n 1n 1.5u 4u)
CSP sp an 2.5p
CSN sn ap 2.5p
CFP aop an 2.5p
CFN aon ap 2.5p
RFP aop an 10Meg
RFN aon ap 10Meg
CLAP aop 0 {{cload}}
CLAN aon 0 {{cload}}
* --- swing circuit
XB vdd 0 bp bn vcm ibn bop bon opamp
VID di 0 0
BDP dpp 0 v=v(vcm)+v(di)/2
BDN dnn 0 v=v(vcm)-v(di)/2
R1P dpp bn 100k
R1N dnn bp 100k
R2P bop bn 100k
R2N bon bp 100k
CLBP bop 0 {{cload}}
CLBN bon 0 {{cload}}
.control
op
let vocm_a = 0.5*(v(aop)+v(aon))
echo "MEAS tran_vocm_v $&vocm_a"
tran 0.5n 3.5u
let vod = v(aop) - v(aon)
let dvod = deriv(vod)
meas tran vod0 find vod at=190n
meas tran vod_hi find vod at=1.6u
let v30 = vod0 + 0.3*(vod_hi - vod0)
let v70 = vod0 + 0.7*(vod_hi - vod0)
meas tran t30f when vod=v30 cross=1
meas tran t70f when vod=v70 cross=1
let srf = 0.4*abs(vod_hi - vod0)/(t70f - t30f)
meas tran vod_lo find vod at=3.4u
let w30 = vod_hi + 0.3*(vod_lo - vod_hi)
let w70 = vod_hi + 0.7*(vod_lo - vod_hi)
meas tran t30r when vod=w30 cross=2
meas tran t70r when vod=w70 cross=2
let srr = 0.4*abs(vod_lo - vod_hi)/(t70r - t30r)
echo "MEAS sr_neg_v_per_s $&srf"
echo "MEAS sr_pos_v_per_s $&srr"
wrdata step.txt vod
dc VID -2.4 2.4 0.01
let vodb = v(bop) - v(bon)
set wr_singlescale
set wr_vecnames
wrdata swing.txt vodb
.endc
.end
