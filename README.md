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
fast (ff, 3.6 V, 85 C, bcs passives). No layout is drawn yet, so the rows that the
specification sets on the extracted core are shown on the schematic.

The figures below come from the `signoff run signoff/quadosc.toml` that `.ci/run` made on a
clean clone of this revision, with the schematic netlists (no extracted layout yet). Its
verdict is SIGNOFF OPEN. The whole CI run took 30 min of wall time and 149 min of CPU on 8
cores.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| function_tt | cal.quad_err_deg | at most 5 deg | 0.44 | | |
| function | cal.done_us | at most 200 us | 178.0 | time-out | 178.0 |
| supply_current | startup.idd_ma | at most 2.5 mA | 1.49 | | |
| frequency | cal.freq_err_pct | within 6 % | 0.69 (−0.69 signed) | time-out | 0.60 (−0.60) |
| startup | startup.t90_us | at most 15 us | 3.97 | 4.23 | 2.24 |
| amplitude | cal.amp_mv | 180 to 300 mV | 204 | time-out | 210 |
| thd | cal.thd_dbc | at most −35 dBc | −55.0 | time-out | −57.3 |
| mismatch_start | mc.starts | every seed | | 19 of 20 | |
| mismatch_margin | mc.margin_lsb | at least 2 LSB | | 0.57 (seed 13) | |
| phase_margin_a | stab.pm_a_deg | at least 55 deg | 64.5 | 62.7 | 64.9 |
| phase_margin_b | stab.pm_b_deg | at least 55 deg | 67.8 | 69.8 | 66.7 |
| phase_margin_c | stab.pm_c_deg | at least 55 deg | 71.4 | 71.0 | 72.4 |
| bias_startup | bias.start_us | at most 5 us | 0.036 | 0.039 | 0.032 |
| model rows, logic rows, flow rows | | | not built | | |
| thd_stretch | cal.thd_dbc | at most −45 dBc | −55.0 | | |
| startup_stretch | startup.t90_us | at most 8 us | 3.97 | | |
| peakdet_threshold (own) | peakdet.thr_err_mv | within ±10 mV | −0.75 | solver stop | solver stop |
| r4dac_monotonic (own) | r4dac.monotonic | 1 | 1 | 1 | 1 |
| r4dac_dnl (own) | r4dac.dnl_max_lsb | at most 0.5 LSB | 0.48 | 1.05 | 0.33 |
| mid_ripple (own) | startup.mid_ripple_mv | at most 2 mV | 23.6 | 12.1 | 40.6 |
| bias_good_supply (own) | bias.bgood_vdd_v | 2.4 to 2.9 V | 2.58 | 2.49 | 2.75 |
| level_shift_off (own) | lvlshift.off_max_v | at most 0.3 V | 0.0 | 0.0 | 0.0 |

The calibration ends at code 10 at tt and at code 16 at fast, and the swing at code 0 is
483 mV at tt (`startup.amp_init_mv`). The mismatch run at slow counts a seed as started when v2
reaches 100 mV within 6 us of enable, and reads the threshold code from the growth rates at
codes 24 and 8 while v2 is below 20 mV, each after a decay at code 31. It reads threshold
codes from 4.5 to 14.2 for 19 seeds. Seed 13 reads 0.57 and
starts too slowly, so both mismatch rows are open. A solver stop is an ngspice "timestep too
small" at a comparator clock edge (see the design notes).

CPU time of one run at tt on this machine, by `/usr/bin/time` around
`signoff sim ... --corner tt` (around ngspice on the generated deck for `startup`): `cal`
18 min, `startup` 3.1 min, `peakdet` 42 s, `conveyor` 7 s, `bias` 3.6 s, `lvlshift` 3.2 s,
`stab` 1.9 s and `r4dac` 1.0 s. One `mc` seed takes about 4 min at slow. At slow the `cal`
run took more than 45 min before its start was moved, and it runs past its time limit of
30 min, which is an open item. `.ci/run` prints its own wall and CPU time at the end.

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
ngspice with d_cosim, xschem, Icarus Verilog, and the IHP SG13G2 PDK under `PDK_ROOT`
(default `/opt/pdk`). The Makefile installs the Python packages of `requirements.txt` into a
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
| `rtl/quadosc_cal.sv` | calibration logic |
| `tb/` | logic testbench, and the wrapper that d_cosim runs in the `cal` bench |
| `benches/` | ngspice decks, one a bench |
| `quadosc/` | measurement of frequency, amplitude, THD, quadrature, envelope growth, phase margin and conveyor sweeps |
| `crossings/`, `tools/crossings.py` | the crossing corners outside CI, and the table that `make crossings` writes |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design notes, the design review and the crossings |
