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
                           | v2, xa                    ^ code[4:0] (lvlup)
                           v                           |
  ibias --> peakdet (full wave) --> strongarm --> lvldn --> quadosc_cal (1.2 V logic)
                  vref 200 mV --^   ^ strobe (lvlup)       clk, rst_n, en --^   --> code, done
```

Every element of the oscillator returns to `mid`, a passive rppd divider of vdd. The
calibration logic holds code 0 for 16 clock cycles so that the oscillator starts, then tries
bits 4 to 0 for 32 cycles each, and raises done 178 cycles after reset release. It strobes the
comparator only in the 8 deciding cycles of each trial.

The conveyors' input stages have a split tail and an rppd between the sources of each pair,
so they stay linear over the code-0 swing and their transconductance follows the oscillator's
own resistors. cc_a compresses through two floating pairs, the second twice the first and
driven with half the swing, whose linear terms cancel by device ratio, and both pairs are
referred to the mean of v2. The threshold code then moves by about 2 codes over the corners.

## Results

Cells are netlisted by xschem and simulated with the kit's models, junction areas and
estimated wire loads. Corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, −40 C, wcs passives) and
fast (ff, 3.6 V, 85 C, bcs passives). No layout is drawn yet, so every figure below is of the
schematic, including the rows that the specification sets on the extracted core.

The figures come from the `signoff run signoff/quadosc.toml` that `.ci/run` made on a clean
clone of revision e8ab823, with the distribution's Python first on PATH and an empty HOME. Its
verdict is SIGNOFF OPEN, and the open items are listed in `signoff/pending`. The whole CI run
took 26 min of wall time and 126 min of CPU on 8 cores.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| function_tt | cal.quad_err_deg | at most 5 deg | 0.80 | | |
| function | cal.done_us | at most 200 us | 178.0 | 178.0 | 178.0 |
| supply_current | startup.idd_ma | at most 2.5 mA | 2.37 | | |
| frequency | cal.freq_err_pct | within 6 % | 2.88 (−2.88 signed) | 4.13 (−4.13) | 2.57 (−2.57) |
| startup | startup.t90_us | at most 15 us | 2.74 | 3.20 | 2.32 |
| amplitude | cal.amp_mv | 180 to 300 mV | 212 | 212 | 199 |
| thd | cal.thd_dbc | at most −35 dBc | −51.0 | −47.8 | −54.3 |
| mismatch_start | mc.starts | every seed | | 20 of 20 | |
| mismatch_margin | mc.margin_lsb | at least 2 LSB | | 2 of 20 seeds unreadable, the others 6.4 or more | |
| phase_margin_a | stab.pm_a_deg | at least 55 deg | 62.2 | 62.4 | 62.2 |
| phase_margin_b | stab.pm_b_deg | at least 55 deg | 64.3 | 64.7 | 63.7 |
| phase_margin_c | stab.pm_c_deg | at least 55 deg | 73.9 | 74.7 | 73.2 |
| bias_startup | bias.start_us | at most 5 us | 0.036 | 0.039 | 0.032 |
| model rows, logic rows, flow rows | | | not built | | |
| thd_stretch | cal.thd_dbc | at most −45 dBc | −51.0 | | |
| startup_stretch | startup.t90_us | at most 8 us | 2.74 | | |
| threshold_code (own) | mc.th_code | 10 to 26 | 14.0 | 12.1 | 14.4 |
| threshold_code_seeds (own) | mc.th_code | 10 to 26 | | 6.4 to 14.6, 2 unreadable | |
| calibrated_margin (own) | mc.cal_margin_lsb | at least 2 LSB | | −0.78 at the least, 2 unreadable | |
| peakdet_threshold (own) | peakdet.thr_err_mv | within ±10 mV | −0.75 | solver stop | solver stop |
| peakreal_threshold (own) | peakreal.thr_err_mv | within ±10 mV | −0.28 | 4.43 | −7.19 |
| r4dac_monotonic (own) | r4dac.monotonic | 1 | 1 | 1 | 1 |
| r4dac_dnl (own) | r4dac.dnl_max_lsb | at most 0.5 LSB | 0.025 | 0.057 | 0.011 |
| conveyor_gain_yx (own) | conveyor.gain_yx | 0.99 to 1 | 0.998 | 0.998 | 0.998 |
| conveyor_gain_yx_swing (own) | conveyor.gain_yx_err_pct | at most 1 % | 0.83 | 8.83 | 0.40 |
| conveyor_gain_xz (own) | conveyor.gain_xz | 0.99 to 1 | 0.985 | 0.982 | 0.985 |
| conveyor_rx (own) | conveyor.rx_ohm | at most 20 Ohm | 5.0 | 5.3 | 4.8 |
| mid_ripple (own) | startup.mid_ripple_mv | at most 2 mV | 14.8 | 13.8 | 19.2 |
| mid_offset (own) | startup.mid_offset_mv | at most 20 mV | 43 | 123 | 38 |
| bias_good_supply (own) | bias.bgood_vdd_v | 2.4 to 2.9 V | 2.72 | 2.61 | 2.88 |
| level_shift_off (own) | lvlshift.off_max_v | at most 0.3 V | 0.0 | 0.0 | 0.0 |

The calibration ends at code 8 at tt, 4 at slow and 11 at fast. Without mismatch the `mc`
bench reads the threshold code at 14.0, 12.1 and 14.4 and the swing at code 0 at 378, 292 and
482 mV. Over the 20 seeds at slow, 18 read a threshold code of 6.4 to 14.6. In two seeds the
conveyors' offsets leave v2 tens of millivolts off `mid`, and the step to a trial code then
kicks v2 past the 20 mV window of the growth fit, so their threshold cannot be read. The runs at the
crossings of the specification's ranges are recorded in `doc/crossings.rst`, failures too.

The wall time of each run in that CI run, one thread each, taken from its files' times: `cal`
11.5, 25.8 and 11.2 min at tt, slow and fast, `peakreal` 3.7, 6.5 and 3.2 min, `startup` 2.0,
4.7 and 2.3 min, `mc` 1.1, 2.7 and 1.1 min without mismatch and about 2.5 min for each seed at
slow, `peakdet` under 1 min, and `conveyor`, `stab`, `bias`, `r4dac` and `lvlshift` under
30 s each. The `cal` run at slow is over the 20 min that a corner may take, which is open.

![v1, v2 and done through a calibration at tt](doc/plots/cal_tt.png)

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | supply of the calibration logic and the level shifters' low side |
| rst_n, en, clk | in | vddd | 1 MHz clock to the logic, en high before reset release |
| strobe | logic to analog top | vddd | gated clock, a whole clk pulse in each of the 8 deciding cycles of a trial and low otherwise; clocks the comparator through its level shifter |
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
block's shortest bench at the four crossing corners, and `make supply_order` the whole circuit
with vddd up first and a 1 ms vdd ramp (see `doc/crossings.rst`). `make signoff` runs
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
