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
                 +-------------------------- oscillator --------------------------+
                 |                                                                |
  ibias -->------|--> bias (constant gm, start-up, bias-good) --> conveyor bias   |
                 |                                                                |
                 |   v2 --[cc_a Y]  cc_a X --- R4 ladder (r4dac) --- mid          |
                 |   xa --[cc_b Y]  cc_b X --- R1 || Cl --- mid     cc_b Z --> v1 |
                 |   v1 --[cc_c Y]  cc_c X --- R3 || Cl3 -- mid     cc_c Z --> v2 |
                 |   v2 --- R2 --- mid,  C1: v1 -- mid,  C2: v2 -- mid            |
                 +---------+---------------------------+--------------------------+
                           | v2, xa                    ^ code[4:0] (lvlup)
                           v                           |
                    peakdet (full wave) --> strongarm --> lvldn --> quadosc_cal (1.2 V logic)
                                  vref 200 mV --^        clk, rst_n, en --^   --> code, done
```

Every element of the oscillator returns to `mid`, a passive rppd divider of vdd. The
calibration logic holds code 0 for 16 clock cycles so that the oscillator starts, then tries
bits 4 to 0 for 32 cycles each, and raises done 178 cycles after reset release.

## Results

Figures from the schematic (cells netlisted by xschem, the kit's models with junction areas
and estimated wire loads) at tt (3.3 V, 27 C), as printed by
`signoff sim signoff/quadosc.toml BENCH --corner tt` on the bench named in each row. No layout
is drawn yet, so no figure comes from an extracted netlist, and the rows that the
specification sets on the extracted core are shown on the schematic. The model, the logic's
flow and the mismatch run at slow are not in this table; see the open items below.

RESULTS_TABLE

![v1, v2 and done through a calibration at tt](doc/plots/cal_tt.png)

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | supply of the calibration logic and the level shifters' low side |
| rst_n, en, clk | in | vddd | 1 MHz clock, en high before reset release |
| ibias | in | about 1 V | 10 uA sunk by the detector |
| vref | in | 200 mV | amplitude reference, one sampling capacitor load |
| v1, v2 | out | `mid` ± 0.3 V | up to 0.1 pF each, no DC load |
| code[4:0], done | out | vddd | trim code and calibration done |
| cmp, bgood | out | vddd | comparator decision and bias-good, for the logic |

## Use

The project needs, on PATH: `signoff` (the sign-off tool, installed apart from this project),
ngspice with d_cosim, xschem, Icarus Verilog, and the IHP SG13G2 PDK under `PDK_ROOT`
(default `/opt/pdk`). Python 3 needs the packages in `requirements.txt`.

Run the calibration at tt and plot v1 and v2 to `build/cal_tt.png`:

    make cal

Run the tests of the measurement code and the logic:

    make test

`make sim BENCH=startup CORNER=slow` runs any bench at any corner, and `make signoff` runs
`signoff run signoff/quadosc.toml`, which `.ci/run` calls on every configuration in
`signoff/` after a build from source. Only a last line of SIGNOFF PASS from `signoff` is a
sign-off. Until every row is met, the open items stand in `signoff/pending`, which CI prints,
and the verdict is SIGNOFF OPEN.

## Files

| Path | Content |
|---|---|
| `cells/*.cir`, `cells/*.sch` | leaf cells: device lists, and the xschem schematics that `tools/schgen.py` types out from them |
| `cells/oscillator.sp`, `cells/quadosc.sp` | hand-written upper levels |
| `rtl/quadosc_cal.sv` | calibration logic |
| `tb/` | logic testbench, and the wrapper that d_cosim runs in the `cal` bench |
| `benches/` | ngspice decks, one a bench |
| `quadosc/` | measurement of frequency, amplitude, THD, quadrature and envelope growth |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design notes and the design review |
