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
clone of revision e2c6332, with /usr/bin first on PATH and an empty HOME. The drawn core's own
configuration ended in SIGNOFF PASS (drc, lvs, its planted layout fault and
`corestab.pm_min_deg`). The whole circuit's spec check ended OPEN, with its open items in
`signoff/pending`, but the configuration ended in SIGNOFF FAIL on its planted fault, whose
`stab` run at slow found no operating point. The bench's operating point now starts at half of
each corner's supply (design notes, "Planted fault at slow"); a clean-clone CI run of that
revision was not made. The CI run took 2548 s (42.5 min) of wall time on 8 cores and 227 min
of CPU, over the 35 min that the project aims at; its spec check took 2031 s.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| function_tt | cal.quad_err_deg | at most 5 deg | 1.71 | | |
| function | cal.done_us | at most 200 us | 178.0 | 178.0 | 178.0 |
| supply_current | startup.idd_ma | at most 2.5 mA | 2.48 | | |
| frequency (extracted) | cal.freq_err_pct | within 6 % | 3.09 (−3.09 signed) | 4.22 (−4.22) | 3.02 (−3.02) |
| startup | startup.t90_us | at most 15 us | 2.62 | 3.21 | 2.33 |
| amplitude | cal.amp_mv | 180 to 300 mV | 202.5 | 200.1 | 205.0 |
| thd (extracted) | cal.thd_dbc | at most −35 dBc | −52.3 | −48.6 | −55.7 |
| mismatch_start | mc.starts | every seed | | 20 of 20 | |
| mismatch_margin | mc.margin_lsb | at least 2 LSB | | 2 of 20 seeds unreadable, the others 7.93 or more | |
| phase_margin_a | stab.pm_a_deg | at least 55 deg | 61.9 | 62.2 | 61.7 |
| phase_margin_b | stab.pm_b_deg | at least 55 deg | 63.0 | 63.3 | 62.6 |
| phase_margin_c | stab.pm_c_deg | at least 55 deg | 67.3 | 67.7 | 67.1 |
| bias_startup | bias.start_us | at most 5 us | 0.037 | 0.040 | 0.034 |
| core_phase_margin (core alone, extracted) | corestab.pm_min_deg | at least 55 deg | 56.3 | 56.7 | 55.8 |
| model rows, logic rows, flow rows | | | not built | | |
| thd_stretch | cal.thd_dbc | at most −45 dBc | −52.3 | | |
| startup_stretch | startup.t90_us | at most 8 us | 2.62 | | |
| threshold_code (own) | mcloop.th_code | 10 to 26 | 14.6 | 12.5 | 15.6 |
| threshold_code_seeds (own) | mcloop.th_code | 10 to 26 | | 7.97 to 13.8 on 12 seeds, 8 without a threshold | |
| loop_margin_seeds (own) | mcloop.margin_lsb | at least 2 LSB | | 7.97 or more on 12 seeds, 8 without a threshold | |
| calibrated_margin (own) | mcloop.cal_margin_lsb | at least 2 LSB | | 0.38 to 8.44 on 12 seeds, 8 without a threshold | |
| code0_swing (own) | mcloop.amp_code0_mv | at most 460 mV | 380 | 297 | 496 |
| code0_swing_seeds (own) | mcloop.amp_code0_mv | at most 460 mV | | 205 to 330 on 14 seeds, 628 to 657 on 5 in the large state, 1 not read | |
| code0_frequency (own) | mcloop.f_code0_err_pct | within 5 % | −2.64 | −1.37 | −3.51 |
| decay_from_code0 (own) | mcloop.amp_decay_mv | at most 5 mV | 0.66 | 0.55 | 0.36 |
| decay_from_code0_seeds (own) | mcloop.amp_decay_mv | at most 5 mV | | 0.41 to 1.63 on the 12 seeds with a threshold | |
| detector_error_seeds (own) | mcloop.det_err_mv | within ±10 mV | | −37.6 to +37.8 on 19 seeds | |
| cal_seeds_amplitude (own) | cal.amp_mv, 4 seeds | 180 to 300 mV | | 195.4 to 237.1 | |
| cal_seeds_frequency (own) | cal.freq_err_pct, 4 seeds | at most 6 % | | 4.60 to 5.28 | |
| cal_seeds_thd (own) | cal.thd_dbc, 4 seeds | at most −35 dBc | | −48.8 to −40.7 | |
| cal_seeds_code_margin (own) | cal.code_margin_lsb, 4 seeds | at least 2 LSB | | 1 to 6 (codes 3, 1, 6, 1) | |
| compressor_monotonic (own) | compressor.monotonic | 1 | 1 | 1 | 1 |
| peakdet_threshold (own) | peakdet.thr_err_mv | within ±10 mV | 3.25 | 1.25 | 3.25 |
| peakdet_offset_shift (own) | peakdet.offset_shift_mv | at most 5 mV | 2.0 | 2.0 | 1.0 |
| peakreal_threshold (own) | peakreal.thr_err_mv | within ±10 mV | 0.70 | −0.30 | 1.86 |
| r4dac_monotonic (own) | r4dac.monotonic | 1 | 1 | 1 | 1 |
| r4dac_dnl (own) | r4dac.dnl_max_lsb | at most 0.5 LSB | 0.025 | 0.057 | 0.011 |
| conveyor_gain_yx (own) | conveyor.gain_yx | 0.99 to 1 | 0.998 | 0.999 | 0.998 |
| conveyor_gain_yx_swing (own) | conveyor.gain_yx_err_pct | at most 1 % | 0.93 | 9.29 | 0.40 |
| conveyor_soft_gain_yx_swing (own) | conveyor.soft_gain_yx_err_pct | at most 1 % | 0.86 | 8.86 | 0.40 |
| conveyor_gain_xz (own) | conveyor.gain_xz | 0.99 to 1 | 0.985 | 0.982 | 0.985 |
| conveyor_gain_xz_swing (own) | conveyor.gain_xz_err_pct | at most 1 % | 0.77 | 2.43 | 0.36 |
| conveyor_rx (own) | conveyor.rx_ohm | at most 20 Ohm | 5.0 | 5.3 | 4.8 |
| mid_ripple (own) | startup.mid_ripple_mv | at most 2 mV | 19.3 | 17.2 | 25.8 |
| mid_offset (own) | startup.mid_offset_mv | at most 20 mV | 47.6 | 129.2 | 37.1 |
| bias_good_supply (own) | bias.bgood_vdd_v | 2.4 to 2.9 V | 2.72 | 2.62 | 2.89 |
| level_shift_off (own) | lvlshift.off_max_v | at most 0.3 V | 0.0 | 0.0 | 0.0 |

The calibration ends at code 9 at tt, 5 at slow and 12 at fast, and on the four seeds at slow
at codes 3, 1, 6 and 1. The `mcloop` bench reads the threshold code from the conductance of the
linearised loop at v2 at nine codes; its operating points do not converge on every seed at
slow, and a seed without them gives no figure of the loop (design notes, "Operating points of
the loop on seeds"). The `mc` bench carries the locked start and margin rows, with the start
from the supply ramp and the threshold from the growth after a code step. The runs at the
crossings of the specification's ranges, the supply-order run and the calibration of 20 seeds
were not repeated on the present compressor and detector; the records of the former circuit
are in `doc/crossings.rst`.

The wall time of each `cal` run, one thread each and eight at a time, was about 13 min, and a
`mcloop` seed took 2 to 20 min (the seeds whose operating points fail take longest).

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
