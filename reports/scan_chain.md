# scan_chain — configuration register (sky130_fd_sc_hd flops)

Pass/fail functional block. Quantity `scan_errors` = number of mismatched bits in the shift test
(0 = pass). No row in spec/cab.toml yet: the lead should add one, e.g.
`checks = [ { quantity = "scan_errors", max = 0.0 } ]`, bench `scan_chain_shift.sp.j2`.
Until then `tests/test_scan_chain.py` checks against that limit itself (and uses the table row once it exists).

## Topology
```
din -> FF0 -> q0 -> FF1 -> q1 -> ... -> FF{N-1} -> q{N-1} -> buf_2 -> dout
```
* N x `sky130_fd_sc_hd__dfxtp_1` (CLK D VGND VNB VPB VPWR Q), all clocked by the `clk` pin. The cell has no clock tree.
* `sky130_fd_sc_hd__buf_2` on `dout`. The subckt needs a separate `dout` pin, and the buffer also keeps the load on dout
  (the next chain or a pad) off the last flop's q.
* The cells come from the kit by name. The bench `.include`s
  `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, and nothing from it is copied into the repo.
* Subckt `scan_chain_<N>` pins: `clk din dout q0 .. q{N-1} vdd vss` (VPB/VPWR = vdd, VGND/VNB = vss).

### Bit order (ibtessa/bitmap.py, the one definition)
* `cab_bits(mirror_bits=3, cap_bits=4)` gives `km0..km2, capp0..capp3, capn0..capn3, sw_in, sw_fb, sw_out` (14 bits).
  All fields are LSB first. Routing bits are listed in `CAB_ROUTING_BITS`. Add new ones at the end so that existing positions stay put.
* `array_bits(rows, cols, mirror_bits, cap_bits, n_matrix_switches)` puts the CABs in row-major order, each with the prefix
  `cab<r>_<c>.`, then the switch-matrix bits `sm0..`.
* The element at index i of the order is the bit held by flop i (pin `q<i>`).
* `to_bitstream(config, order)` returns the bits in the order they are shifted in. The first bit shifted in ends up in the
  LAST flop, so the stream is the flop values reversed.
* Bits left out of `config` are 0. Unknown names, values other than 0/1 and duplicate names raise ValueError.
* `shift()` is the reference chain model. `flop_values()` and `from_flops()` convert between a config and flop values.

### Sources
* `ibtessa/cells/scan_chain.py` holds the single connection list `instances(n)`. These files are written from it:
  * `build/netlist/scan_chain_<N>.spice`
  * the structural Verilog `scan_chain_<N>.v`, with the same instances and nets (power pins kept, for `-DUSE_POWER_PINS`)
  * the behavioural model `scan_chain_<N>_beh.v`
  * `xschem/scan_chain_8.sch` and `.sym`, which use the kit's `sky130_stdcells/dfxtp_1.sym` and `buf_2.sym`
* Regenerate with `python3 -m ibtessa.cells.scan_chain 8`.
* xschem netlisting of `scan_chain_8.sch` (through `ibtessa.netlist`) gives exactly the generator's instance lines. A test checks this.
* I checked that `scan_chain_8.sym` instantiates correctly in a parent schematic.

## Benches
**(a) `benches/scan_chain_shift.sp.j2`** (ngspice, transistor level, kit cell SPICE)
* Stimulus:
  * ideal clock PULSE, period 5 ns, edges 0.1 ns
  * din from an ideal PWL that changes half a period before each rising edge
  * 5 fF on every q and on dout
* Phase 1 shifts a pattern in:
  * N=8: 0xA5, with q0 = LSB
  * N=16: a fixed-seed pseudo-random pattern
* Phase 2 shifts a walking one (1, 0, 0, ...) in. This pushes the phase-1 pattern out through dout.
* Checks: after every edge (at +0.4 period), every q and dout whose value the reference model knows is compared with it.
  * N=8: 109 checks. N=16: 409 checks.
  * A bit counts as correct only if it is above 0.8 vdd (expected 1) or below 0.2 vdd (expected 0).
* Outputs:
  * `MEAS errors`
  * `MEAS nchecks`
  * clk-to-output delays for every expected transition (`tcqr_/tcqf_` for q, `tcqdr_/tcqdf_` for dout)
* `plant_error=k` flips the k-th expected value. The bench then reports exactly 1 error, and a test checks this.

**(b) `tests/cases/scan_chain_tb.v`** (Icarus, run by `scan_chain.icarus(n)`)
* It simulates the generated structural netlist with the kit Verilog models:
  `-DFUNCTIONAL -DUNIT_DELAY=#1 -DUSE_POWER_PINS` with `primitives.v` and `sky130_fd_sc_hd.v`.
* The behavioural model runs beside it, with the same stimulus and expected values (from `stream.mem` and `expect.mem`).

`measure(cond)` returns `Measurement("scan_errors", ...)`:
* short form: N=8 at tt/27, ss/125 and ff/-40 (1.8 V), plus ss/125 at 1.62 V
* full form: N=16 on the whole corner/temperature grid, plus ss/125 and ss/-40 at 1.62 V
* in both forms, one extra Icarus condition

## Measured results

### Full grid, N=16, 409 checks per run, 5 ns clock (run time 875 s, 3 ngspice in parallel)

Delays are the worst case over all transitions, in ps.

| corner | T (°C) | vdd (V) | scan_errors | tCQ q rise | tCQ q fall | clk→dout rise | clk→dout fall |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.8 | 0 | 238 | 193 | 339 | 305 |
| tt | 27 | 1.8 | 0 | 231 | 195 | 331 | 304 |
| tt | 125 | 1.8 | 0 | 225 | 198 | 323 | 306 |
| ss | -40 | 1.8 | 0 | 296 | 243 | 424 | 387 |
| ss | 27 | 1.8 | 0 | 292 | 245 | 418 | 383 |
| ss | 125 | 1.8 | 0 | 285 | 249 | 410 | 382 |
| ff | -40 | 1.8 | 0 | 194 | 160 | 277 | 249 |
| ff | 27 | 1.8 | 0 | 191 | 162 | 274 | 251 |
| ff | 125 | 1.8 | 0 | 193 | 170 | 278 | 260 |
| sf | -40 | 1.8 | 0 | 251 | 194 | 353 | 319 |
| sf | 27 | 1.8 | 0 | 233 | 189 | 330 | 307 |
| sf | 125 | 1.8 | 0 | 218 | 187 | 311 | 299 |
| fs | -40 | 1.8 | 0 | 219 | 198 | 321 | 300 |
| fs | 27 | 1.8 | 0 | 222 | 205 | 324 | 308 |
| fs | 125 | 1.8 | 0 | 224 | 213 | 328 | 318 |
| ss | 125 | 1.62 | 0 | 348 | 298 | 501 | 459 |
| ss | -40 | 1.62 | 0 | 394 | 312 | 567 | 502 |
| tt | 27 | 1.62 | 0 | 287 | 234 | 411 | 369 |
| Icarus gate-level, kit Verilog | – | – | 0 (behavioural model: 0) | | | | |

### Short form, N=8, 109 checks (the test `test_transistor_level_short`)
* scan_errors = 0 at tt/27/1.8, ss/125/1.8, ff/-40/1.8 and ss/125/1.62.
* Icarus: 0.
* The tt/27 delays are the same as for N=16: 231 ps (rise), 195 ps (fall), 331 ps (dout rise) and 304 ps (dout fall).
* Planted-error runs give exactly 1 error: transistor level (tt) with plant 60, Icarus with plant 50.
 

The worst clk→q is 394 ps (ss, -40 °C, 1.62 V). The 5 ns test clock therefore has more than 10× margin. Configuration is loaded once, so clock speed does not matter much.

## Notes, risks, missing items
* **ngspice gotcha (fixed):** in `.control`, `let x = a > b` treats `>` as output redirection. It silently wrote a file and left the error count at 0.
  The planted-error test caught it. The bench now uses `gt` and `lt`.
* Hold and clock skew are not tested: the benches use one ideal clock for all flops.
  * Shift-register hold margin is about min tCQ − t_hold. The lowest measured tCQ is 160 ps (ff fall).
  * In layout, route clk against the data direction (from the dout end towards din), or keep the skew between neighbouring flops well under ~100 ps.
* Not measured: the maximum clock frequency (no period sweep), reset behaviour (dfxtp has no reset), and power-up state.
  The initial state is undefined, so configuration must be shifted in fully before use.
* Layout: `ibtessa/cells/scan_chain/layout.py` (`make signoff CELL=scan_chain_<N>`). It is DRC clean in both decks and LVS CLEAN at transistor level; see reports/signoff.md, "Scan chain". Clock skew there is a few ps at most.
  * Post-layout shift (C extraction, N = 8 and 25, tt/ff/ss): 0 errors. Clock-to-q is 375/356 ps at tt (kit SPICE: 231/194 ps); most of the increase is the kit cells' own internal parasitics.
* Run times:
  * `tests/test_scan_chain.py`: 145 s with 3 ngspice, maybe about 3 min on 2 cores
  * `tests/test_bitmap.py`: 0.04 s
