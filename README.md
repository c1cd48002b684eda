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
clone of revision 6bbd5ac, with the distribution's Python first on PATH and an empty HOME. The
drawn core's own configuration ends in SIGNOFF PASS (drc, lvs, its planted layout fault and
`corestab.pm_min_deg` at 56.1, 56.6 and 55.7 degrees at tt, slow and fast). The whole circuit
ends in SIGNOFF OPEN, with its open items in `signoff/pending`. The whole CI run took 13.7 min
of wall time and 89 min of CPU on 8 cores. The circuit and benches are those of revision
aed99c6, whose CI run read the same figures.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| function_tt | cal.quad_err_deg | at most 5 deg | 1.42 | | |
| function | cal.done_us | at most 200 us | 178.0 | 178.0 | 178.0 |
| supply_current | startup.idd_ma | at most 2.5 mA | 2.36 | | |
| frequency (extracted) | cal.freq_err_pct | within 6 % | 3.31 (−3.31 signed) | 4.45 (−4.45) | 3.07 (−3.07) |
| startup | startup.t90_us | at most 15 us | 2.74 | 3.36 | 2.32 |
| amplitude | cal.amp_mv | 180 to 300 mV | 221 | 218 | 219 |
| thd (extracted) | cal.thd_dbc | at most −35 dBc | −50.2 | −47.4 | −53.0 |
| mismatch_start | mc.starts | every seed | | 20 of 20 | |
| mismatch_margin | mc.margin_lsb | at least 2 LSB | | 6 of 20 seeds unreadable, the others 7.0 or more | |
| phase_margin_a | stab.pm_a_deg | at least 55 deg | 61.8 | 62.0 | 61.6 |
| phase_margin_b | stab.pm_b_deg | at least 55 deg | 63.0 | 63.3 | 62.6 |
| phase_margin_c | stab.pm_c_deg | at least 55 deg | 67.3 | 67.7 | 67.1 |
| bias_startup | bias.start_us | at most 5 us | 0.037 | 0.040 | 0.033 |
| core_phase_margin (core alone, extracted) | corestab.pm_min_deg | at least 55 deg | 56.1 | 56.6 | 55.7 |
| model rows, logic rows, flow rows | | | not built | | |
| thd_stretch | cal.thd_dbc | at most −45 dBc | −50.2 | | |
| startup_stretch | startup.t90_us | at most 8 us | 2.74 | | |
| threshold_code (own) | mc.th_code | 10 to 26 | 13.2 | 11.1 | not read |
| threshold_code_seeds (own) | mc.th_code | 10 to 26 | | 7.0 to 14.3, 6 unreadable | |
| calibrated_margin (own) | mc.cal_margin_lsb | at least 2 LSB | | 1.02 at the least, 6 unreadable | |
| peakdet_threshold (own) | peakdet.thr_err_mv | within ±10 mV | −0.75 | solver stop | solver stop |
| peakreal_threshold (own) | peakreal.thr_err_mv | within ±10 mV | −0.01 | 4.49 | −6.51 |
| r4dac_monotonic (own) | r4dac.monotonic | 1 | 1 | 1 | 1 |
| r4dac_dnl (own) | r4dac.dnl_max_lsb | at most 0.5 LSB | 0.025 | 0.057 | 0.011 |
| conveyor_gain_yx (own) | conveyor.gain_yx | 0.99 to 1 | 0.998 | 0.998 | 0.998 |
| conveyor_gain_yx_swing (own) | conveyor.gain_yx_err_pct | at most 1 % | 0.82 | 8.78 | 0.40 |
| conveyor_gain_xz (own) | conveyor.gain_xz | 0.99 to 1 | 0.985 | 0.982 | 0.985 |
| conveyor_rx (own) | conveyor.rx_ohm | at most 20 Ohm | 5.0 | 5.3 | 4.8 |
| mid_ripple (own) | startup.mid_ripple_mv | at most 2 mV | 17.2 | 15.2 | 23.0 |
| mid_offset (own) | startup.mid_offset_mv | at most 20 mV | 43 | 123 | 39 |
| bias_good_supply (own) | bias.bgood_vdd_v | 2.4 to 2.9 V | 2.72 | 2.62 | 2.89 |
| level_shift_off (own) | lvlshift.off_max_v | at most 0.3 V | 0.0 | 0.0 | 0.0 |

The calibration ends at code 7 at tt, 3 at slow and 10 at fast. Without mismatch the `mc`
bench reads the threshold code at 13.2 and 11.1 at tt and slow, and the swing at code 0 at 365,
277 and 479 mV. At fast the step to its trial code 8 kicks v2 past the 20 mV window of the
growth fit, so the threshold is not read there. Over the 20 seeds at slow, 14 read a threshold
code of 7.0 to 14.3 and 6 cannot be read, for the same reason. The runs at the crossings of
the specification's ranges and the supply-order run are recorded in `doc/crossings.rst`,
failures too.

The wall time of each run in that CI run, one thread each and eight at a time, taken from its
files' times: `cal` 13.7, 13.2 and 13.5 min at tt, slow and fast, `peakreal` 4.5, 5.4 and
4.1 min, `startup` 2.8, 2.4 and 2.7 min, `mc` 1.3, 1.2 and 1.5 min without mismatch and 1.1
to 1.6 min for each seed at slow, `conveyor` 0.6, 1.3 and 0.6 min, `peakdet` under 1 min, and
`stab`, `bias`, `r4dac` and `lvlshift` under 30 s each. The drawn core's configuration took
under 1 min.

![The drawn iccii](doc/layout_iccii.png)

![v1, v2 and done through a calibration at tt](doc/plots/cal_tt.png)

The plot is made by `tools/plot_cal.py` from the `cal` run at tt of that CI run (extracted
conveyors), and the picture of `iccii` above by `tools/plot_layout.py` (`make layout_png`).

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
| `quadosc/` | measurement of frequency, amplitude, THD, quadrature, envelope growth, phase margin and conveyor sweeps |
| `crossings/`, `tools/crossings.py` | the crossing corners outside CI, and the table that `make crossings` writes |
| `signoff/` | sign-off configurations (`quadosc.toml` for the whole circuit, `core.toml` for the drawn conveyors alone), the locked limits and the open items |
| `doc/` | design notes, the design review and the crossings |
