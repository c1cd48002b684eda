Design notes
============

Each entry records a failure met while the first-cut circuit was brought up at the typical
corner, its cause and the fix taken. Figures come from schematic simulations at tt (3.3 V,
27 C) unless an entry says otherwise, and each names the bench that showed it.

Conveyor gain of −5 in the first follower
-----------------------------------------

The first ``iccii`` closed its input pairs on a self-biased inverter node and drove the output
pair from that node and the gain node, and the ``conveyor`` bench read a Y→X gain of −5.3 in
place of +1. The input stages were rebuilt in the floating current source form (Sobhy and
Soliman, Section 2.2), with the Y and X pairs closing on the reference input and on the gain
node that drives the X side of the output pair, so the loop around the output pair is a
unity-gain follower. The bench now reads a Y→X gain of 0.994 at 4 MHz.

Compressor current returned through mid
---------------------------------------

The first ``iccii_soft`` compressed the X→Z current with a pair and a mirror to the supply, and
its resistor returned to ``mid``. The compression current therefore left the oscillator through
``mid``, whose ripple in the ``startup`` bench was 134 mV peak to peak. The compressor is now a
floating NMOS pair whose drains sit on Z and on the reference input, fed by two equal PMOS
sources, so its current closes between Z and ``mid`` through the oscillator's own elements. The
ripple dropped to 25.9 mV. It is still above the 2 mV budget of the architecture, and the
remaining path is not found yet (listed in ``signoff/pending``).

Loop lag of the followers
-------------------------

The follower loops cross over at 25 to 35 MHz, so each conveyor lags about 6 degrees (4.2 ns)
from Y to X at 4 MHz. With three in the loop the threshold code moved to about 43, past the
trim range, and code 31 still grew at 8.9 % excess gain. A single lead capacitor of 6.8 pF
beside R1 brought the threshold near 16, and the first calibration at tt then read code 11, a
frequency error of +1.8 % and a quadrature error of 5.3 degrees, past the 5 degree row. The
lag of cc_c is the only one in the path from v1 to v2, so a lead in the other path cannot
remove it from the phase between the outputs. The lead network is now:

- 1.8 pF beside R3, which cancels the lag of cc_c,
- 4.5 pF beside R1, which cancels the lags of cc_a and cc_b,
- 1 kOhm in series with each of them, because a bare capacitor on the X node of cc_b cut its
  phase margin to 49.7 degrees (69 degrees with the resistor, ``stab`` bench),
- 2.2 pF beside R4, because the lag of cc_a in the negative resistance term pulled the
  frequency 8 % low (2.3 % low after the fix, small signal).

The calibration at tt then read code 10, a quadrature error of 0.44 degrees and a frequency
error of −0.69 %, and the smaller lead beside R1 cut the frequency pull of its magnitude.

Expansion at large swing
------------------------

The lag of the followers grows with amplitude (6.0 degrees at 200 mV, 6.9 at 400 mV, 8.0 at
500 mV and 9.8 at 600 mV), which is an expansion rather than a compression. Before the lead
network was split, the swing at code 0 settled only near 534 mV, with v1 at 613 mV, past the
input range of ±0.55 V, and the frequency fell to 3.57 MHz. With the split network the
``startup`` bench reads 483 mV at tt, 248 mV at slow and 722 mV at fast, against the 460 mV
that the architecture allows at code 0. The input floating current sources need more overdrive
and tail current, or source degeneration, to stay linear over that swing. This is not fixed in
the first cut and is listed in ``signoff/pending``.

Phase wrap in the stability bench
---------------------------------

The phase of the loop gain is read through ``cph``, whose continuous phase can start a turn away
and gave phase margins a multiple of 360 degrees off. The ``stab`` bench folds each margin into
the range of −180 to 180 degrees before it prints it.

ngspice control language
------------------------

Three traps of the ``.control`` language cost runs:

- ``<`` and ``>`` are redirections (a 28 min ``cal`` run ended in "ambiguous output redirect"
  at its ``let code`` line), so a comparison is written ``lt``, ``le``, ``gt`` or ``ge``,
- ``wrdata file_$a`` does not expand the variable, it must be written ``file_{$a}``,
- parameters from ``.param`` are not visible to ``meas`` in ``.control``, so the deck passes
  them with ``.csparam``.

Solver options
--------------

ngspice stopped now and then with "timestep too small, trouble with node vdd" within 10 ns of
a clock edge of the comparator. The stop was reproduced in a deck of ``lvlup``, ``strongarm``
and ``lvldn`` alone at ``reltol=1e-3`` (at 27 us), and in the ``peakdet`` bench at
``reltol=3e-4`` (at 7.75 us, with an ideal clock). It did not occur with the level shifter
alone over 300 edges. Raising ``itl4`` to 50 or 100, ``gmin``, ``rshunt`` and a wider
``vntol`` did not help, and a larger ``trtol`` made it come earlier, so the Newton iteration,
not the truncation error, fails. The node that ngspice names is the first of the circuit that
does not converge, so it moves when the netlist is reordered. With ``abstol=1e-9`` in place of
the default 1 pA, both decks run to the end. The benches run ``method=gear reltol=3e-4
abstol=1e-9``. With ``reltol=1e-3`` and ``abstol=1e-9`` the ``startup`` bench still stopped at
48 us. A maximum step of 4 ns in place of 2 ns moved the frequency by +0.4 %, so the benches
keep 2 ns.

About 60 % of the time points of the ``cal`` run fall within 30 ns of the clock edges, where
the level shifter and the comparator switch, so the clock costs more than the oscillator. The
``cal`` run at tt took 22 min of CPU, over the 20 min that the run-time budget allows. It
takes 18 min with its start moved 11 us earlier and an input queue of 1024 events for
d_cosim, whose notes advise a queue above two events per largest step in a clock period. At
slow it still takes more than 45 min.

Repeated time samples
---------------------

ngspice can write the same time twice at a breakpoint, and the waveform reader rejected the
first calibration run at ``reltol=3e-4`` because time did not increase. The reader now keeps
the later of two samples at one time and still fails on time that runs backwards.
