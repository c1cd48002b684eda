# coarsetrim-quadosc

coarsetrim-quadosc is a self-calibrating quadrature sine source for the excitation of a
capacitive sensor front end, in IHP SG13G2 with 3.3 V sg13_hv devices. It delivers two 3.98 MHz
sines, v1 and v2, 90 degrees apart around mid-supply. Three inverting second-generation current
conveyors (ICCII−) in the class-AB floating-current-source form of Sobhy and Soliman ("Novel
CMOS realizations of the inverting second-generation current conveyor and applications",
Section 2.2) make the grounded-capacitor oscillator of their Section 3. At start-up a 5-bit
successive search trims R4 to the smallest excess gain whose swing still reaches a 200 mV
reference, so a soft compression in one conveyor, not clipping, holds the amplitude.

```
                 +------------------------ quadosc, 3.3 V ------------------------+
                 |                                                                |
  en ----------->|--> bias (constant gm, start-up, bias-good) --> conveyor bias   |
                 |                                                                |
                 |   v2 --[cc_a Y]  cc_a X --- R4 || Ca --- mid     cc_a Z --> v2 |
                 |   xa --[cc_b Y]  cc_b X --- R1 || Cl --- mid     cc_b Z --> v1 |
                 |   v1 --[cc_c Y]  cc_c X --- R3 || Cl3 -- mid     cc_c Z --> v2 |
                 |   v2 --- R2 --- mid,  C1: v1 -- mid,  C2: v2 -- mid            |
                 +---------+---------------------------+--------------------------+
                           | v2                        ^ code[4:0] (lvlup)
                           v                           |
  ibias --> peakdet (crest of v2) --> strongarm --> lvldn --> quadosc_cal (1.2 V logic)
            ^ dump (lvlup)  vref 200 mV --^   ^ strobe (lvlup)   clk, rst_n, en --^   --> code, done
```

Every element of the oscillator returns to `mid`, a passive rppd divider of vdd. The
calibration logic holds code 0 for 16 clock cycles so that the oscillator starts, then tries
bits 4 to 0 for 32 cycles each, and raises done 178 cycles after reset release. It strobes the
comparator only in the 8 deciding cycles of each trial, and 8 cycles before them it dumps the
detector's hold, so that each decision reads the swing of the trial code and not the larger one
of the restore phase at code 0. The detector follows the upper crest of v2 and compares it with
a replica whose gate sits on the mean of v2, so the DC offset of v2 does not enter its reading.
This is a half-wave reading, where the specification names a full-wave peak detector, and the
departure is open in `signoff/pending`.

The conveyors' input stages have a split tail and an rppd between the sources of each pair,
so they stay linear over the code-0 swing and their transconductance follows the oscillator's
own resistors. cc_a compresses through two floating pairs, the second five units of the first
and driven with a fifth of the swing, whose linear terms cancel by device ratio, and both pairs
are referred to the mean of v2. The first pair steers fully near 0.3 V while the second stays
nearly linear, so the compressor's conductance rises with the swing up to 0.8 V and never falls.

## Results

The conveyor core (`iccii` and `iccii_soft`) is drawn in Magic and extracted (capacitance
only), and every bench of the oscillator simulates that extraction with the fingers of each
transistor merged into one device (`tools/merge_fingers.py`). The other cells are simulated
from their schematics with the kit's models, junction areas and estimated wire loads. So the
rows that the specification sets on the extracted core (frequency, THD) are on the extracted
conveyors, as are all other figures of the whole circuit. Corners are tt (3.3 V, 27 C), slow
(ss, 3.0 V, −40 C, wcs passives) and fast (ff, 3.6 V, 85 C, bcs passives).

The figures come from the `signoff run` of both configurations that `.ci/run` made on a clean
clone of revision fca030b, with /usr/bin first on PATH and an empty HOME. The drawn core's own
configuration ended in SIGNOFF PASS (drc, lvs, its planted layout fault and
`corestab.pm_min_deg`). The whole circuit's configuration ended in SIGNOFF OPEN: its planted
fault was caught, and every row that failed is in `signoff/pending`. The CI run took 2013 s
(33.6 min) of wall time on 8 cores and 198 min of CPU, while one supply-order run outside it
shared the machine.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| function_tt | cal.quad_err_deg | at most 5 deg | 0.41 | | |
| function | cal.done_us | at most 200 us | 178.0 | 178.0 | 178.0 |
| supply_current | startup.idd_ma | at most 2.5 mA | 2.495 | | |
| frequency (extracted) | cal.freq_err_pct | within 6 % | 3.85 (−3.85 signed) | 4.25 (−4.25) | 3.83 (−3.83) |
| startup | startup.t90_us | at most 15 us | 2.76 | 3.06 | 2.55 |
| amplitude | cal.amp_mv | 180 to 300 mV | 213.0 | 202.2 | 202.9 |
| thd (extracted) | cal.thd_dbc | at most −35 dBc | −51.1 | −48.6 | −55.3 |
| mismatch_start | mc.starts | every seed | | 20 of 20 | |
| mismatch_margin | mc.margin_lsb | at least 2 LSB | | 9.65 to 14.29 | |
| phase_margin_a | stab.pm_a_deg | at least 55 deg | 66.1 | 67.2 | 65.1 |
| phase_margin_b | stab.pm_b_deg | at least 55 deg | 62.7 | 63.5 | 61.8 |
| phase_margin_c | stab.pm_c_deg | at least 55 deg | 74.0 | 74.9 | 73.2 |
| bias_startup | bias.start_us | at most 5 us | 0.037 | 0.040 | 0.034 |
| core_phase_margin (core alone, extracted) | corestab.pm_min_deg | at least 55 deg | 59.4 | 60.7 | 58.1 |
| model rows, logic rows, flow rows | | | not built | | |
| thd_stretch | cal.thd_dbc | at most −45 dBc | −51.1 | | |
| startup_stretch | startup.t90_us | at most 8 us | 2.76 | | |
| threshold_code (own) | mc.th_code | 10 to 26 | 14.39 | 12.34 | 15.67 |
| threshold_code_seeds (own) | mc.th_code | 10 to 26 | | 9.65 to 14.29, one seed below 10 | |
| calibrated_margin (own) | mc.cal_margin_lsb | at least 2 LSB | | 3.36 to 11.0 | |
| code0_swing (own) | mc.amp_code0_mv | at most 460 mV | 368 | 269 | 489 |
| code0_swing_seeds (own) | mc.amp_code0_mv | at most 460 mV | | 241 to 315 on 18 seeds, 648 and 685 on two in the large state | |
| code0_frequency (own) | mc.f_code0_err_pct | within 5 % | −2.44 | −1.27 | −3.17 |
| decay_from_code0 (own) | mc.amp_decay_mv | at most 5 mV | 0.52 | 0.70 | 0.45 |
| decay_from_code0_seeds (own) | mc.amp_decay_mv | at most 5 mV | | 0.43 to 2.58 | |
| detector_error_seeds (own) | mc.det_err_mv | within ±10 mV | | −4.0 to +4.6 on 18 seeds, −10.2 and −9.4 on the two in the large state | |
| cal_seeds_amplitude (own) | cal.amp_mv, 4 seeds | 180 to 300 mV | | 153.5 to 212.2 | |
| cal_seeds_frequency (own) | cal.freq_err_pct, 4 seeds | at most 6 % | | 4.03 to 5.08 | |
| cal_seeds_thd (own) | cal.thd_dbc, 4 seeds | at most −35 dBc | | −52.1 to −45.1 | |
| cal_seeds_code_margin (own) | cal.code_margin_lsb, 4 seeds | at least 2 LSB | | 2 to 8 (codes 8, 3, 2, 3) | |
| compressor_monotonic (own) | compressor.monotonic | 1 | 1 | 1 | 1 |
| peakdet_threshold (own) | peakdet.thr_err_mv | within ±10 mV | 3.25 | 2.25 | 3.25 |
| peakdet_offset_shift (own) | peakdet.offset_shift_mv | at most 5 mV | 1.0 | 1.0 | 2.0 |
| peakdet_mirror_shift (own) | peakdet.mirror_shift_mv | at most 5 mV | 31 | 32 | 29 |
| peakreal_threshold (own) | peakreal.thr_err_mv | within ±10 mV | 1.94 | 1.12 | 4.13 |
| r4dac_monotonic (own) | r4dac.monotonic | 1 | 1 | 1 | 1 |
| r4dac_dnl (own) | r4dac.dnl_max_lsb | at most 0.5 LSB | 0.025 | 0.057 | 0.011 |
| conveyor_gain_yx (own) | conveyor.gain_yx | 0.99 to 1 | 0.998 | 0.998 | 0.998 |
| conveyor_gain_yx_swing (own) | conveyor.gain_yx_err_pct | at most 1 % | 0.26 | 1.12 | 0.02 |
| conveyor_soft_gain_yx_swing (own) | conveyor.soft_gain_yx_err_pct | at most 1 % | 0.26 | 1.14 | 0.02 |
| conveyor_gain_xz (own) | conveyor.gain_xz | 0.99 to 1 | 0.987 | 0.985 | 0.987 |
| conveyor_gain_xz_swing (own) | conveyor.gain_xz_err_pct | at most 1 % | 0.69 | 2.13 | 0.31 |
| conveyor_rx (own) | conveyor.rx_ohm | at most 20 Ohm | 4.7 | 4.9 | 4.4 |
| mid_ripple (own) | startup.mid_ripple_mv | at most 2 mV | 21.1 | 15.5 | 29.6 |
| mid_offset (own) | startup.mid_offset_mv | at most 20 mV | 3.6 | 126.4 | −119.0 (signed) |
| bias_good_supply (own) | bias.bgood_vdd_v | 2.4 to 2.9 V | 2.72 | 2.62 | 2.89 |
| level_shift_off (own) | lvlshift.off_max_v | at most 0.3 V | 0.0 | 0.0 | 0.0 |

The row `peakdet_mirror_shift` is newer than that run. Its figures come from `signoff sim` runs
of the `peakdet` bench on revision d55b8fc (schematic), with v2 carrying a second harmonic of
0.125 of each sign. The calibration ends at code 8 at tt, 4 at slow and 12 at fast. The `mc`
bench starts every seed from the supply ramp, lets it rest at code 31, starts the operating points at each code
from that resting state, and reads the threshold code from the conductance of the linearised
loop at v2 at nine codes (design notes, "Operating points from the seed's resting state"), so
every seed gives every figure. Two of the 20 seeds at slow still run in a large,
low-frequency state at code 0. The records outside CI are in `doc/crossings.rst` (the four
crossings, with the whole calibration at each, and the supply-order run) and `doc/seeds.rst`
(the whole calibration on 20 seeds at slow).

The time of each bench's runs, one thread each and eight runs at a time, from that CI run:

| Bench | Runs | Total min | Longest run min |
|---|---|---|---|
| cal | 7 | 97.3 | 15.1 |
| mc | 23 | 67.9 | 3.8 |
| peakreal | 3 | 21.8 | 7.6 |
| startup | 3 | 9.1 | 3.2 |
| peakdet | 3 | 8.5 | 2.9 |
| conveyor | 3 | 4.7 | 2.8 |
| compressor | 3 | 4.3 | 2.1 |
| corestab (core) | 3 | 2.1 | 0.8 |
| stab | 3 | 1.8 | 1.3 |
| bias, lvlshift, r4dac | 9 | 0.3 | 0.1 |

![The drawn iccii](doc/layout_iccii.png)

![v1, v2 and done through a calibration at tt](doc/plots/cal_tt.png)

The plot is made by `tools/plot_cal.py` from the `cal` run at tt of that CI run (extracted
conveyors), and the pictures of the drawn cells by `tools/plot_layout.py` (`make layout_png`).

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | supply of the calibration logic and the level shifters' low side |
| rst_n, en, clk | in | vddd | 1 MHz clock to the logic, en high before reset release |
| strobe | logic to analog top | vddd | gated clock, a whole clk pulse in each of the 8 deciding cycles of a trial and low otherwise; clocks the comparator through its level shifter |
| dump | logic to analog top | vddd | high for one cycle, 8 cycles before each trial's deciding window; clears the detector's hold through its level shifter |
| ibias | in | about 1 V | 10 uA sunk by the detector |
| vref | in | 200 mV | amplitude reference, one sampling capacitor load |
| v1, v2 | out | `mid` ± 0.3 V | up to 0.1 pF each, no DC load |
| code[4:0], done | out | vddd | trim code and calibration done |
| cmp, bgood | out | vddd | comparator decision and bias-good, for the logic |

## Use

The project needs, on PATH: `signoff` (the sign-off tool, installed apart from this project),
ngspice with d_cosim, xschem, Icarus Verilog, Magic and netgen, and the IHP SG13G2 PDK under
`PDK_ROOT` (default `/opt/pdk`). The Makefile installs the Python packages of `requirements.txt` into a
virtual environment under `build/` by itself.

Run the calibration at tt and plot v1 and v2 to `build/cal_tt.png`:

    make cal

Run the tests of the measurement code and the logic:

    make test

`make sim BENCH=startup CORNER=slow` runs any bench at any corner. `make crossings` runs each
block's shortest bench and the whole calibration at the four crossing corners, `make
supply_order CORNER=slow` the whole circuit with vddd up first and a 1 ms vdd ramp (see
`doc/crossings.rst`), and `make cal_seeds` the whole calibration on 20 mismatch seeds at slow.
These runs are too long for CI. `make signoff` runs
`signoff run signoff/quadosc.toml`, which `.ci/run` calls on every configuration in
`signoff/` after a build from source. Only a last line of SIGNOFF PASS from `signoff` is a
sign-off. Until every row is met, the open items stand in `signoff/pending`, which CI prints,
and the verdict is SIGNOFF OPEN.

## Files

| Path | Content |
|---|---|
| `cells/*.sch`, `cells/*.sym` | leaf cells, drawn in xschem, each its cell's only source; a symbol beside a schematic sets its port order |
| `cells/oscillator.sp`, `cells/oscillator_network.sp`, `cells/quadosc.sp` | hand-written upper levels; the network holds everything of the oscillator around its conveyors, and the `stab` bench uses it too |
| `layout/conveyor.tcl` | the Magic script that draws `iccii` and `iccii_soft` from the kit's device generators |
| `tools/extblock.py`, `tools/merge_fingers.py` | the EXTBlock and pSD layers that Magic leaves out of rppd, and the extraction with each transistor's fingers merged, which the benches simulate |
| `tools/plot_layout.py`, `doc/layout_*.png` | the pictures of the drawn cells, made by the script |
| `rtl/quadosc_cal.sv` | calibration logic |
| `tb/` | logic testbench, and the wrapper that d_cosim runs in the `cal` bench |
| `benches/` | ngspice decks, one a bench |
| `tools/nodesets.py`, `benches/nodesets.inc`, `benches/nodesets_nets.inc` | the nets whose resting values start the `mc` bench's operating points, and the two include files that the script types out from that list |
| `tools/run_times.py` | the time of each bench's runs, which CI prints |
| `quadosc/` | measurement of frequency, amplitude, THD, quadrature, the envelope of v2, the loop admittance, phase margin and conveyor sweeps |
| `crossings/`, `tools/crossings.py` | the crossing corners outside CI, and the table that `make crossings` writes |
| `signoff/` | sign-off configurations (`quadosc.toml` for the whole circuit, `core.toml` for the drawn conveyors alone), the locked limits and the open items |
| `doc/` | design notes, the design review, the crossings and the calibration over mismatch seeds |
