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

Threshold code across the corners
---------------------------------

The first circuit read its threshold code at 8.7 (slow), 15.1 (tt) and 20.1 (fast) in a deck of
the oscillator core alone, made during design and not kept, that fits the growth rate of v2 at
codes 8 and 24 as the ``mc`` bench does. With the compressor taken out of ``iccii_soft`` the same
deck read 13.9, 16.3 and 18, so about 7 of the 11 codes of spread came from the compressor. Its
linear term was 1/rc less gm/2 of a cross-coupled pair, and a static sweep of the compressor
alone gave that term as +4.5 % of 1/R2 at slow, +1.2 % at tt and −1.5 % at fast, because gm of
a device at another current density and length than the bias core does not follow 1/rc.

Three forms were tried on that sweep:

- the pair made a replica of the bias core's four-unit device, with rc four copies of the bias
  resistor. The linear term became +16 to +21 %, because the constant-gm relation holds only for
  the square law, and its spread was still 4.4 %,
- two floating pairs, the second twice the first and driven with half the swing by an rppd
  divider, so that their linear terms cancel by device ratio alone. The residual linear term was
  a fixed 4.4 to 4.8 % at tt, slow, fast and ff cold (the divider and the output conductances),
  and the threshold spread fell to 4.3 codes,
- the same two pairs with twice the current, which were needed to hold the swing at code 0.

The divider's pole at the gate of the second pair made the compressor inductive (−6.3 % of
1/R2 as susceptance at 3.98 MHz, +3 % on the frequency). A 0.1 pF cmim across the upper
divider resistor trims it to within ±2 %.

Expansion of the first conveyors
--------------------------------

With the compressor of equal linear terms in place, the swing at code 0 grew to 762 mV at tt,
because the first conveyors expand. Their input pairs steer at a few hundred millivolts, so the
follower lag at 3.98 MHz rose from 6.8 degrees at 50 mV to 11 degrees at 0.5 V (slow, in a
transient of one conveyor into 2 kOhm, not kept), which is about 22 % of excess gain summed
over the three conveyors. At 3.0 V and −40 C the NMOS pairs had no headroom at all, and a
static sweep read X/Y 0.78 at Y = −0.45 V.

The input floating current sources were rebuilt with a split tail and an rppd between the
sources of each pair (16 kOhm at 30 uA a side), so that the pair stays linear to about 0.75 V
without a drop across the degeneration, and with the devices on the Y and X side drained into
the rails. The lag then rose only 0.9 degrees from 50 mV to 0.5 V at slow, and the ``conveyor``
bench reads an incremental Y→X gain within 0.8 % over ±0.45 V at tt and 0.4 % at fast (8.8 %
at slow, where X runs into its headroom near +0.42 V). A first version with 32 kOhm and
1 um long pair devices latched with mid at 2.4 V at slow after the clamp release, and one with
3 um mirrors latched at slow and ran away at tt. Neither was kept.

Tail balance of the output stage
--------------------------------

The output stage's NMOS tails were driven from a replica column (a PMOS tail copy, two devices
with their gates on ref and an NMOS tail whose gate closes the column), so that the NMOS tail
carries exactly the PMOS tail's current at the same drain voltage. With ref on the gates, the
oscillator latched with mid at vdd, because the replica's PMOS cut off as mid rose and the
NMOS tails then stopped. With the gates on a local mid-level from two diodes the imbalance grew
to 38 uA at ss and 85 C. The column was dropped, and the offset of mid is still open (see below).

Turn-on kick of the conveyors
-----------------------------

When en rises, the conveyors' output tails come up before their loops settle, and v1 and v2
were kicked by about 0.55 V within 50 ns even though the clamps held them. The clamps were
released 0.2 us after en, before the kick had decayed, and the ``startup`` bench took its first
90 % crossing from the kick and read t90 = 0.057 us. The delay capacitor of bias-good is now
1 pF, so that the clamps hold for 0.75 us at tt, and the bench takes its crossings after run
has risen.

Mismatch and the offset of v2
-----------------------------

In the oscillator-alone deck with MOS mismatch alone at slow, one seed read its threshold 5 codes
below the nominal, and the first five seeds of an ``mc`` run averaged 4 codes below it. That seed left v2 66 mV below
mid at DC, because the conveyors' offsets set v2's DC through the integrating loop, and the
compressor's conductance rises with the square of any DC across it. Holding the compressor's
input 20 or 40 mV off in that deck without mismatch moved the threshold by 0.4 and 1.4 codes. AC coupling
the compressor's input (2 pF and 100 kOhm) removed the shift but let the swing at code 0 run
away to 1 V after a few microseconds. Both pairs are now referred to zlp, the mean of z through
100 kOhm and 5 pF, and the seed reads within 1.1 codes of the nominal.

Margin of the soft conveyor at code 31
--------------------------------------

The ``stab`` bench with the real bias, mid divider and detector load, at codes 0 and 31, read
52.4 degrees for cc_a at code 31 (crossover 33 MHz), where the ladder loads xa least. Its Miller
capacitor is now 110 fF in place of 70 fF, for 58 degrees at tt, slow and fast.

Runaway at code 0
-----------------

The compressor's net current saturates once both pairs steer, so its conductance peaks near
0.5 V and falls beyond. With the threshold at fast above about 16 codes, the swing at code 0
ran past that peak to about 1 V (1.55 pF beside R1). A compressor whose second pair is three
times the first did not move the limit. The lead capacitors were set so that the threshold stays
near 12 at slow, 14 at tt and 14.4 at fast (``mc`` bench without mismatch), with the code-0
swing at 292, 378 and 482 mV. At the crossings ff, 85 C, 3.0 V and ss, −40 C with bcs passives
the threshold is higher still, and the swing ran away to 986 and 846 mV (``make crossings``),
which stays open.

Quadrature after the lead caps moved
------------------------------------

With 2.3 pF beside R1 and 1.8 pF beside R3, the first whole ``signoff run`` on the new
conveyors read a quadrature error of −4.96 degrees at tt (limit 5) and −5.3 at fast, and a
frequency error of −3.7 % at tt. The phase of v1 against v2 is set by the path from v2 to v1
alone (cc_a, R1 and its lead, cc_b into the integrating C1), so the lead beside R3 does not move
it. In a deck of the oscillator alone, not kept, 0.9, 1.8 and 2.7 pF beside R3 all gave
−85.5 degrees. The lead beside R1 is now 4 pF, which cancels the lags of cc_a and cc_b, and the
one beside R3 0.3 pF, which keeps the threshold where it was. The CI run reads 0.80 degrees at
tt, 0.0 at slow and 1.13 at fast, and a frequency error of −2.6 to −4.1 %.

R4 ladder steps that depended on the switch
-------------------------------------------

Each binary segment used to be shunted by one CMOS switch, so each step was the segment less
the segment in parallel with the switch. The MSB step depended on the switch resistance more
than the four lower steps together, and the segments were corrected for the typical 57 Ohm
switch. Cold, weak switches made the 15→16 step uneven (DNL 1.05 LSB at slow), and strong
switches at ss, −40 C and 3.6 V made it −5 Ohm, so the ladder was not monotonic. The ladder now
has a bypass switch and an equal series switch for every bit, so every code has exactly five
switches on in series and each step is the rppd alone. The segments are 30 Ohm units (two in
parallel for the LSB, 1, 2, 4 and 8 in series for the others), each switch is a 160 um NMOS
with a 480 um PMOS so that the resistance stays flat over the node voltage, and the PMOS wells
sit on their mid-side terminals. The ``r4dac`` bench reads a DNL of at most 0.07 LSB and a
monotonic ladder at tt, slow, fast and the four crossings.

Up shifter high while vddd is absent
------------------------------------

At ff, 85 C and 3.0 V the latch of ``lvlup`` could power up with its output high, and the
0.3 uA keeper could not overturn it. Each shifter now has a vddd detector (a 1 um NMOS gated by
vddd against a long PMOS) that pulls the latch's second node low while vddd is absent, so the
output is low whatever state the latch powered up in. A first form that gated the output with a
NOR made the ``startup`` bench stop on timestep too small during the supply ramp and was
replaced. The ``lvlshift`` bench, which now starts the unpowered latch in its bad state, reads at
most 0.5 uV at all seven corners.

Comparator strobe
-----------------

About 60 % of the time points of the ``cal`` run fell at clock edges, while the comparator's
decision is used in 8 of every 32 cycles. The logic now has a latch-based clock gate that
strobes the comparator only in the cycles whose decision is read, and the analog top takes the
strobe through its level shifter in place of clk. On the conveyors of the first circuit the
``cal`` run fell from 18 to 8.2 min of CPU at tt and from more than 45 to 17.4 min at slow, with
done at 178 us at every corner. The ``startup`` and ``mc`` benches hold the strobe low.

Solver stops at comparator edges
--------------------------------

At a failing step every node turns NaN, at any step size and with either matrix solver (KLU or
Sparse 1.3). The stops fall at random, about once in 150 comparator edges at slow, and any
change of the numerics moves them, even a rebuild of the kit's PSP source with OpenVAF. Three
changes of the comparator were tried and recorded, and none removed the stops: a sharp
evaluation edge (1 of 8 runs at slow stopped), a 100 ns evaluation window delayed by 16 ns
(5 of 12 at slow, 4 of 12 at fast) and one equalizing NMOS between the latch outputs in place
of the two resets to vss (2 to 3 of 12). The cause is not found, and fewer comparator edges is
the only measure taken so far.

Operating point of the comparator
---------------------------------

The operating point of the ``peakdet`` bench fails gmin and source stepping and converges only
through ngspice's transient fallback, because the internal nodes of the NOR gates' PMOS stacks
in ``strongarm`` float at DC. A 1 GOhm diagnostic resistor on each made it converge. It is not
fixed in the cell yet.

Operating point behind the mid divider
--------------------------------------

At slow the ``conveyor`` bench found no operating point with ``mid`` taken from ``midgen``, while
the conveyors' reference-pin currents moved ``mid`` by about 115 mV. The bench now takes ``mid``
from half of vdd through 100 Ohm, since ``mid`` is only the reference of its sweeps. The
``stab``, ``startup`` and ``peakreal`` benches keep ``midgen``.

Detector threshold with the real conveyor
-----------------------------------------

With ``xa`` from the real cc_a at code 15, ``mid`` from ``midgen`` and the bias from ``bias``, the
``peakreal`` bench read its threshold within ±5 mV at tt, slow and fast on the first conveyors.
The figure moves by about ±2 mV with the time of the decision and read 8 mV lower when the
decision came before the detector had settled, so the bench holds the amplitude until 30 us.
The deck runs at ``reltol=1e-4``, because at 3e-4 it stopped with timestep too small at a
comparator edge in two of two runs at tt.

Clamps between en and bias-good
-------------------------------

The supply-order run (vddd first, vdd over 1 ms) showed that once en starts the bias at a vdd
near 1.7 V, the conveyors push v2 off ``mid`` by 540 mV and v1 off ``tap`` by 881 mV while the
clamps still hold, because the clamp switches' gates sit on a partial supply. The clamps release
only at bias-good (vdd = 2.54 V at tt), after the kick has decayed, and the oscillator started
0.42 us later. Gating the conveyors' bias by bias-good or stronger clamps would remove the kick,
and neither is done yet.

Two Icarus versions on the machine
----------------------------------

With the distribution's Python put first on PATH, the distribution's Icarus 12 came first as
well, and the ``cal`` bench stopped at once: the vvp runtime that d_cosim loads is that of the
Icarus 13 installed beside ngspice, and it refuses a file compiled by version 12. The Makefile
now compiles the logic for d_cosim with the ``iverilog`` in ngspice's own folder. The logic's
own testbench still runs with whichever ``iverilog`` and ``vvp`` come first, as a pair.

Matrix order of the cal run at slow
-----------------------------------

The ``cal`` run took more than twice the CPU time at slow that it took at tt, for the same work.
ngspice's statistics (``rusage all``) of the whole run read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Accepted points
     - Rejected points
     - Newton iterations
     - Load time
     - Factor time
     - Fill-in
     - CPU time
   * - tt
     - 136,337
     - 7,954
     - 352,291
     - 579 s
     - 72 s
     - 2,156
     - 717 s
   * - slow
     - 136,801
     - 8,409
     - 345,530
     - 687 s
     - 759 s
     - 13,114
     - 1,568 s

The LU factorization took ten times longer at slow, because its matrix had six times the
fill-in. The bench starts from an operating point at vdd = 0 V, where the nodes that reach a
supply only through MOS channels see nothing but the leakage of devices at zero bias. At ss and
−40 C that conductance falls below the absolute pivot threshold of ngspice (``pivtol``,
1e-13 S): a shunt of 0.1 pS on every node restored the order of tt, and one of 0.01 pS did not.
Sparse 1.3 orders the matrix during that operating point and keeps the order for the whole run,
because no later pivot turns singular (the fill-in after the operating point, after 10 ns and
at the end of the run is the same). At tt the leakage is larger and the order is good. Bleed
resistors on the nodes of one block at a time (the comparator, the level shifters, the bias
or the conveyors) each removed only a part of the fill-in, so no single node or block is the
cause. A run started with both supplies up was worse (36,910 fill-in entries after 0.5 us).

The ``cal`` deck sets ``rshunt=1e12``, 1 pS from every node to ground, which keeps every
diagonal above ``pivtol`` at the operating point. It is far below any conductance that the
circuit relies on (the comparator's 1 pF hold capacitors would droop 1 uV in a clock period).
The run then orders the matrix as at tt, and its figures do not move:

.. list-table::
   :header-rows: 1

   * - Corner
     - rshunt
     - Fill-in
     - CPU time
     - Code
     - Amplitude
     - Frequency error
     - THD
     - Quadrature error
   * - tt
     - none
     - 2,156
     - 717 s
     - 8
     - 211.65 mV
     - −2.875 %
     - −51.01 dBc
     - −0.80 degrees
   * - tt
     - 1e12
     - 2,194
     - 736 s
     - 8
     - 211.65 mV
     - −2.875 %
     - −51.01 dBc
     - −0.80 degrees
   * - slow
     - none
     - 13,114
     - 1,568 s
     - 4
     - 212.34 mV
     - −4.131 %
     - −47.79 dBc
     - 0.005 degrees
   * - slow
     - 1e12
     - 2,198
     - 709 s
     - 4
     - 212.34 mV
     - −4.131 %
     - −47.79 dBc
     - 0.005 degrees

Calibration ends at 178 us in all four runs.

The strobe is the only clock activity that costs time. Copies of the deck that stopped the run
around every clock edge to read the statistics show it. Each of the 80 strobe edges of a run
takes about 310 accepted and 90 rejected points and 1,240 iterations within 150 ns, against
88 accepted points for a clock edge without strobe, at both corners. The strobe edges hold 90 %
of the rejected points and take 26 % of the CPU time at tt. In a deck of the strobe's level shifter, the comparator
and ``lvldn`` alone, with ideal inputs, one edge costs about 106 extra points and 43 rejected
ones. Most fall in a few nanoseconds, where the inverter chain of the comparator's clock
(``clkb``, ``clkd``, ``sample``, ``hold`` and their delayed copies) switches in sequence and
the reset pulls ``dp`` and ``dm`` down at about 30 V/ns. The rest of the cost of an edge in
the whole circuit was not split further.

Supply order on the degenerated conveyors
-----------------------------------------

``make supply_order CORNER=tt`` on revision 88d0cab fails, and the oscillator never starts.
The deck still names ``xq.clk_hv``, which the analog top no longer has since the comparator
takes the strobe, so two of its measures fail. It also gives d_cosim six outputs where the
logic now has seven (ngspice warns of the mismatch), and drives the strobe input from the
clock. These faults of the deck do not explain the failure of the circuit, which a copy of the
deck that saves the internal nodes shows.

en rises at vdd = 1.65 V, and 5 us later ``mid`` sits 0.40 V above half of vdd, v1 0.96 V
below ``tap`` and v2 0.64 V below ``mid``, while the clamps still hold them. The X nodes of
cc_a and cc_c are near the upper rail before the release (2.24 and 2.27 V at vdd = 2.54 V,
with their Y inputs near 0.8 V), so the followers have already left their loops. When
bias-good releases the clamps at vdd = 2.54 V (270.9 us after en), v1 falls to 20 mV within
0.2 us and the circuit settles in a second DC state: at vdd = 3.3 V, v1 sits at 0.29 V, v2 at
0.94 V, ``mid`` at 2.39 V, and xa and xc at 3.03 and 3.07 V. It is still there at the end of
the run, 50 us after vdd reached 3.3 V, with a swing of 15.8 mV. The conveyors started at a low
supply fall into a latched state that holds at the full supply, and the clamps, whose gates sit
on the partial supply, cannot prevent it. Keeping the conveyors' bias off until bias-good, or
clamps that hold at 1.65 V, would keep the conveyors out of that state, and neither is done.

Offsets of the split-tail stages
--------------------------------

With a tail on each side of the degeneration resistor, any difference between the PMOS and NMOS
tail currents of a stage has to be returned by the pair, so it appears at the input as that
difference times about 16 kOhm. A deck of one ``iccii`` (Y on ``mid``, X on R1, bias from
``bias``) read 15.6 mV of X offset for each microampere forced into the gain node, and
−18, −32 and −7.5 mV of offset without mismatch at tt, slow and fast. Over 12 mismatch seeds at
slow the offset's standard deviation was 21.7 mV. Most of it comes from the short reference
mirror (MB, MR and MNR, 1 um long, 3 um² for MNR) and from the tails' drain voltages, which sit
0.3 to 0.5 V below those of the diodes.

Three changes were tried against ``mismatch_margin``. None is kept.

1. Reference and input tails 4 um long at the same W/L, the n tails 1.3 % wider to cancel the
   systematic part, and the output tails and compressor sources mirrored from their own 1 um
   diodes (10 uA in ``iccii``, 20 uA in ``iccii_soft``), so that their ratios still hold at every
   corner. One conveyor's offset fell to 2, −5 and 9 mV without mismatch and to 8.5 mV one sigma
   at slow. In the ``mc`` run at slow on the schematics, 10 of the 20 seeds could not be read
   (their code-0 swing reached 436 to 666 mV and the step to code 8 kicked v2 past the 20 mV
   window), against 2 before. The gain over ±0.45 V at slow also fell to 17 % from 8.8 %, as the
   long tails need more headroom.
2. The same change in ``iccii`` alone, ``iccii_soft`` as before. 16 of 20 seeds read 7.6 to
   14.3 (15 of them at 10 or more), and 4 could not be read.

3. The ladder's gate drivers, so that a code step no longer kicks v2 past the window (see
   "Kick of the code step"). On revision 3896479 at slow, on the drawn core, 18 of the 20 seeds
   read 7.03 to 14.67 (``signoff sim signoff/quadosc.toml mc --corner slow --samples 20``). The
   two others, seeds 8 and 13, sit with v2 106 and 110 mV below ``mid``, and the code step still
   opens their window at 28.4 mV, or leaves one period below 20 mV. The drivers were taken
   back, because they moved a solver stop into the ``peakreal`` run at fast (see below).

The compressor is not the source of the spread. Its describing-function conductance, with z
driven by a 3.98 MHz sine about ``mid`` in a deck of the compressor alone at slow, read 6.0 to
6.4 % of 1/R2 at 50 mV and 12.1 to 12.6 % at 200 mV over 8 mismatch seeds, which is 0.7 codes
from least to most. The X offset of cc_b is, because it sets the DC of xa, so a DC current of
xa/R4 runs through cc_a and its Z output, and every code step changes it. In the nominal ``mc``
deck at slow of revision aed99c6, 45 mV in series with the Y input of cc_b moved xa by that much
and read a threshold of 11.9 and 10.4 against 11.1, and a code-0 swing of 411 and 248 mV against
277 mV. The same source in series with cc_a moved v2 alone, and read 11.1 and 11.2, with 271 and
292 mV. A current of 25 uA into v1 moved v2 by 44 mV and the threshold to 8.3. Seeds 8 and 13
with 50 uA into v1 fell into a second DC state, with v2 1.2 V below ``mid``. The DC of xa can be
held at ``mid`` only by a servo on cc_b (its X offset moves 15.6 mV for each microampere at its
gain node), which is not built.

Extraction finger by finger
---------------------------

Magic extracts each finger of a transistor as a device of its own, 218 devices for ``iccii``
and 352 for ``iccii_soft`` against 37 and 48 in their schematics. The ``cal`` run at tt on that
netlist did not finish in its 30 min. ``tools/merge_fingers.py`` merges the fingers that share
their nets, length and finger width into one device with their count as ng, their widths and
junction areas summed, and keeps every extracted capacitor. The benches of the oscillator
simulate that netlist. The core's own phase-margin bench still reads Magic's netlist as it is.

The two are not the same model. In a deck of one ``iccii`` at tt, the Y to X lag at 4 MHz reads
4.93 degrees on the schematic, 4.97 degrees on the finger-by-finger extraction and
5.56 degrees on the merged one. PSP treats one device of several fingers differently from the
same fingers as devices of their own: a 20 um wide NMOS read 5 % less gate capacitance and three
times the real part of its gate admittance at 4 MHz as one device of four fingers. Why the
finger-by-finger netlist ends up with almost the schematic's lag was not found. The merged
netlist is the one that models the devices as their schematics do.

Wiring on the gain node
-----------------------

The drawn ``iccii`` carries 73 fF on its gain node q (the schematics estimated 4.5 fF), 17 fF
of it coupling to ref inside the interleaved input pairs. Removing q's capacitors from the
merged netlist took the Y to X lag back from 5.56 to 5.00 degrees. With the drawn core and
0.3 pF beside R3, the ``mc`` bench read the threshold at 18.4 (tt) and 16.1 (slow), and the
swing at code 0 ran away to 1.0 V at fast. Cl3 is now 1.2 pF: 1.0 pF gave 14.3 at tt with a
code-0 swing of 517 mV at fast, and 1.6 pF gave 10.8, 8.8 and 11.8 at tt, slow and fast.
At 1.2 pF the bench reads 13.1 at tt and 11.0 at slow. At fast the step from code 31 to code 8
kicks v2 to 47 mV and leaves a 20 mV swing, so the growth window at code 8 closes after 1.5
periods and the threshold cannot be read there.

Drawing the conveyors
---------------------

- KLayout's deck asks for 0.62 um of NWell around a thick-oxide ntap (NW.e1), 20 places at a
  0.5 um margin. The rings keep 0.7 um.
- The MIM generator's Metal5 bottom plate reaches 0.6 um past the MIM, so the landing of the
  TopMetal1 via merged with it and put x and q of XCC on one net, which drc could not see. The
  cap is now reached from two Metal4 columns at least 2 um from the plate.
- lvs drops a dummy only when every terminal sits on one net. End dummies with their gates on
  the rail counted as 12 extra devices until each gate was tied to its outer strip.
- Magic writes rppd without EXTBlock, and left out pSD of an rppd cell that an earlier top cell
  of the same run had already written. ``tools/extblock.py`` adds both to the GDS, over
  GatPoly and the resistor body grown by 0.18 um as the kit's PCell draws them.
- A second run of the script read back the .mag files of the first and wrote an empty GDS
  ("Can't place a cell on an exact copy of itself"). The script empties ``build/layout`` first.
- XCLP's bottom plate sits on ref (``XCLP zlp ref``, top plate first), and adds 45 fF to ref,
  which the whole core shares. Its top plate on ref would move that charge to zlp, which
  already carries the 5 pF. Not changed yet.

Conveyors held off until bias-good
----------------------------------

With en high from vdd = 1.65 V on a 1 ms ramp, the conveyors ran at a supply they cannot
follow at, and at the release the oscillator fell into a second DC state that held at 3.3 V
(see "Supply order on the degenerated conveyors"). The output mirrors of ``bias`` now have a
series switch each (MSA to MSC), driven by the undelayed bias-good node, so the conveyors get
no current until the supply detector and the current comparator agree, and the clamps still
hold for the delay after that. The supply-order run at tt then starts the oscillator 0.44 us
after the release at vdd = 2.54 V, and v1 and v2 leave the clamps by at most 314 and 268 mV
between en and the release, against 1006 and 812 mV before. Its swing at the end of the run,
30 us after reset release, was 990 mV, so the deck now runs on to 200 us after reset release
to show the calibration. That run ends with done 178 us after reset release at code 16 and a
swing of 1 uV: the oscillator has stopped. The swing had grown to about 1 V at code 0 while
vdd rose from 2.54 V, which is the runaway of the crossings (the compressor's conductance peaks
near 0.5 V), and a swing that large still reads above the reference at code 16, whose excess
gain is below zero, so the search keeps bit 4 and the swing then decays. The fix belongs to the
compressor and is open. The ``startup`` bench reads the same figures as before to the fourth
digit.

Time of the whole CI run
------------------------

The clean-clone CI run on the drawn core took 42.4 min of wall time on 8 cores and 206 min of
CPU, against 35 min, with one supply-order run beside it for most of its time. Each ``cal`` run
took 12.6 to 13.3 min, and the 20 seeds 5.8 to 7.1 min each with eight runs at a time. The
longest runs were ``peakreal`` at slow (17.1 min, 4.5 min at tt) and ``startup`` at slow
(10.9 min, 2.8 min at tt). Neither deck had the 1 pS shunt that keeps the matrix order of the
``cal`` run at slow. With it in the ``startup``, ``peakreal`` and ``mc`` decks, a second
clean-clone CI run took 15.1 min of wall time and 99 min of CPU: ``peakreal`` 5.4 min and
``startup`` 2.4 min at slow, and 1.1 to 1.6 min for each seed. Every figure of the two runs
agrees to the printed digits, apart from ``peakreal`` at slow (4.46 and 4.49 mV).

Kick of the code step
---------------------

The ``mc`` bench steps from code 31 to trial code 8 and fits the growth of v2 between 50 uV
and 20 mV. Without mismatch, v2 swung 44 mV peak to peak in the 0.2 us after that step at tt
and 65 mV at fast, from below 2 mV before it, so the window could not be read at fast. Each of
the ladder's two gate lines a bit carries about 1 pF. The level shifter's 2/1 um output stage
drove one of them and a 2/1 um inverter the complement, so the two lines moved tens of
nanoseconds apart, and the charge that the gates couple into the ladder's nodes reached xa at
two times instead of cancelling. cc_a passes it to v2 through its Z output.

Three drivers were tried in the ``mc`` deck without mismatch (peak to peak of v2 in the 0.2 us
after the step, tt and fast):

- 32/16 um inverters fed from the level shifter, the complement line first: 22.4 and 28.0 mV,
  fast still not read,
- two small inverters, then 16/8 um inverters with the complement line first: 30.3 and 37.3 mV,
- one small inverter, then 16/8 um inverters with the bypass pmos and series nmos line first and
  the complement one gate delay later: 11.3 and 17.1 mV.

The last keeps one path of each bit on through every change, as before, and the
threshold then reads 13.21 at tt and 14.14 at fast (revision 3896479). With 32/16 um inverters
after the small one, the run stopped on timestep too small at a ladder switch at fast, so the
edges are not made steeper.

The clean-clone CI run of revision e7ae021 with these drivers ended in a failure: the
``peakreal`` run at fast, whose code is held at 15 so that the ladder never switches, stopped
on timestep too small at 50.26 us (node vdd), 10 ns after a comparator clock edge. The same deck
with the former ladder subcircuit ran to its decision and read −6.51 mV, and clocking the
comparator only from 2 us before the ramp left the stop where it was. As the comparator-edge
stops are not understood (see "Solver stops at comparator edges"), the drivers were taken back
in revision 13030a3, and the ladder is again the one of revision 3619a18.

Compressor conductance that fell past 0.5 V
-------------------------------------------

The second pair of the compressor was twice the first and saw half the swing, so it saturated
with the first one and the net current levelled off. Its describing-function conductance peaked
near 0.5 V and fell beyond (21.6 % of 1/R2 at 460 mV and 17.2 % at 800 mV at slow, schematic),
which let a second, large limit cycle live at codes below the threshold. The second pair is now
five units of the first on a fifth of the swing, from an 80/20 kOhm divider of equal rppd
segments. It sees 160 mV at an 800 mV swing and stays nearly linear while the first pair steers
fully near 0.3 V, so the conductance rises towards the first pair's gm/2 and does not fall
anywhere from 50 to 800 mV at tt, slow and fast, on the schematic and on the extracted core
(``compressor`` bench). A four-to-one version at 80/320 uA still fell from 600 to 800 mV at
slow. The tails are 80 and 400 uA, which is what the supply current row leaves (2.48 mA at tt
in the ``startup`` bench). The divider's trim capacitor was dropped, as the quadrature current
stays within ±0.5 % of 1/R2 without it. The mean filter of z is now 200 kOhm and 2.5 pF, which
halves its fixed load on v2.

Threshold tuned on the schematic
--------------------------------

The drawn conveyors put the threshold about 4.3 codes higher than their schematics (20.8
against 16.5 at tt, both with 0.3 pF beside R3). Cl3 chosen from schematic runs therefore made
the extracted core run away to 910 mV at code 0 at tt. Cl3 stays at 1.2 pF, chosen on the
extracted core, and moves the threshold by about 0.6 codes for each 0.1 pF at every corner.

Code-0 swing at fast
--------------------

With the new compressor the code-0 swing is 496 mV at fast on the extracted core (``startup``
and ``mc``), against the 460 mV of the architecture. The ``compressor`` bench reads 21 % of 1/R2
at 460 mV there, but the conveyors give back about 5 to 7 % of excess gain at that swing, as the
threshold and the code-0 swing at each corner show. About 1.45 pF beside R3 would bring fast to
460 mV, but would lower the threshold at slow to about 11.4 and take the code that the slow
seeds reach towards the bottom of the range. The compressor's small-swing conductance varies by
two between slow and fast (7.0 and 3.5 % of 1/R2 at 200 mV, extracted), because its overdrive
follows the constant-gm bias and the temperature, and this is now the main spread of th − kref.
Open.

Large low-frequency state at slow
---------------------------------

With the new compressor, 8 of 20 mismatch seeds at slow on the extracted core still ran at
code 0 with 471 to 588 mV at 2.5 to 3.0 MHz, with the mean of v2 94 to 236 mV below ``mid``. A
DC sweep of one ``iccii`` at slow (a design deck, schematic) shows the cause in the input
stages, not in the compressor. At rest only 0.36 V is left across the PMOS tail of each input
stage (vdd less its source node), and 0.14 V once the pair's gate is 0.4 V above ``mid``. The
NMOS tails fall from 0.45 to 0.22 V at 0.4 V below ``mid``. As xa is −v2, one stage's PMOS
half and the other's NMOS half lose current together, and the Y→X gain, a ratio of the two
stages' transconductances, reads 1.18 at −0.6 V and 0.79 at +0.6 V (1.04 and 0.94 at ∓0.42 V).
This even-order term rectifies the swing and moves v2's mean, and below ``mid`` the gain rises,
which adds excess gain faster than the compressor removes it. The same headroom sets the
``conveyor_gain_yx_swing`` misses at slow. A fix needs more headroom in the input stages (the
PMOS input devices in wells on their own sources, wider tails at a lower saturation voltage, or
a level shift of the pairs), which changes both drawn conveyors. Open.

Threshold read from the loop admittance
---------------------------------------

The ``mc`` bench read the threshold from the envelope growth after a code step. The step kicked
v2 past the 20 mV window of the fit, so 6 of 20 seeds at slow and the fast corner gave no value,
and the chord through codes 8 and 24 put the threshold 0.2 codes high at tt. The bench now reads
the small-signal admittance that the loop presents at v2 with an AC test current, at codes 0, 4,
8 up to 28 and 31. At the rising zero of the susceptance the conductance is that of the
linearised loop, and the code where it crosses zero is the threshold, where the pole pair lies
on the jω axis. No transient is needed for it. On the circuit before the new compressor the
threshold read 12.99 at tt against 13.20 from the growth fit, and within 0.13 codes of the fit
on four mismatch seeds at tt that the fit could read. Far below the threshold a code can show no
resonance between 2 and 8 MHz, since the poles then lie deep in the right half-plane; such a
code is left out, as only the codes around the crossing are needed.

The operating point of the whole circuit with v1 and v2 free failed gmin and source stepping,
and ngspice's transient fallback landed on a dead state. The bench therefore holds v1 and v2 on
``mid`` through 1 kH from sources that it sets, by a Newton step on the hold currents, to
voltages at which the holds carry no current. What remains is below 0.15 mV, and at the code
the run decays at, the operating point matches the state that the transient rests in within
0.1 mV. Above 2 MHz each hold adds less than 1e-7 S. The holds are opened for the transient,
which keeps its start from the supply ramp.

Detector on v2 alone
--------------------

The full-wave detector charged one hold node from followers on v2 and on xa, so it held the
larger crest of the two against a replica from ``mid``, and the DC offsets of v2 and xa read
one-sided and high. It now follows the upper crest of v2 onto its hold and compares it with a
replica follower whose gate sits on the mean of v2, taken through two 500 kOhm and 2 pF
sections, so the reading V(pk) − V(rep) does not depend on v2's DC. xa and ``mid`` no longer
reach the detector. The ``peakdet`` bench moves v2 by ±100 mV from ``mid`` and reads the
threshold within 2 mV of the centred one. The detector loads v2 with 59 fF and 0.40 % of 1/R2 at
3.98 MHz, about half a code.

Four things were met on the way:

- With the replica at 1 uA the reading at a 200 mV swing moved by 8.4 mV between slow and fast,
  because the follower's crest current grows as the crest narrows, roughly as the square root of
  the thermal voltage. At about 0.6 of the crest current (0.4 uA) the two terms cancel and the
  spread fell to 2.3 mV. The comparator's vref trim was rescaled from 0.82 to 0.64 of vref.
- The half-wave hold sags 7 mV between crests, so the threshold moved with the strobe's phase
  (+2.25, −2.69 and −0.62 mV at three clock delays). ``pk`` is now the hold averaged through
  200 kOhm and 1.5 pF, which read +1.25, +0.31 and +0.38 mV.
- That averaging hangs C5 and the comparator's sampling capacitors on the hold, so the hold
  capacitor was cut from 6.9 to 3.5 pF to keep the droop.
- The rising amplitude of the ``peakdet`` and ``peakreal`` benches reads about 2 mV above a
  settled swing, from the hold's lag on the 1 mV/us ramp. The trim was set on the settled swing
  of the ``cal`` run at slow.

Decision after a falling swing
------------------------------

The hold fell at a fixed 0.2 uA and any of the 8 decisions kept the bit, so a trial whose swing
died still read the swing of the restore phase at code 0. The logic now raises ``dump`` for the
cycle at phase 15 of each trial, 8 cycles before the first strobe, and a switch with a 10 uA
mirror leg pulls the hold down, which then recharges to the present crest. A 900 mV swing
dropped to 150 mV read 460 mV 8 us later without the dump and 92.6 mV with it. The 10 uA leaves
the hold 110 to 220 mV low, and the follower recovers from below with about 1.4 us in
subthreshold, so a dump 2 us before the first strobe left that decision 24 mV low; after a dump
at a steady 200 mV the reading is within 2.4 mV after 7 us and 0.7 mV after 9 us. With the dump
taken out of the logic bench's detector model, every reference code ends at code 31, as in the
failing calibration at the crossing.

Code-step kick and the ladder drivers
-------------------------------------

With the threshold read from the loop admittance, no figure depends on the kick of a code step
any longer: the calibration decides on swings of 100 mV and more, 16 cycles after the step. The
ladder's gate drivers (see "Kick of the code step") are therefore not brought back, and the
comparator-edge solver stop that they moved into the ``peakreal`` run stays out of the design.

Operating points of the loop on seeds
-------------------------------------

On the new compressor and detector, the operating point of the whole circuit failed gmin and
source stepping at some codes on several seeds at slow, with every node NaN after the PSP
devices' Newton steps ran off, and ngspice's transient fallback then landed in a dead state
(``mid`` near 0 V) or in another state, or ran for more than 16 min in its 10 us transient.
Three changes were tried on the ``mc`` deck, on the same 20 seeds:

1. A ``.nodeset`` of ``mid``, v1, v2, xa, xb and xc at half of vdd. Seeds 3 and 5, whose first
   operating point had failed, converged, and 13 of 20 seeds read their threshold.
2. 1 nS from every node to ground in place of 1 pS. Seed 8 converged at every code, but other
   seeds failed, and the shunts moved the detector's reading by 7 mV through its 500 kOhm
   filter, so the deck keeps 1 pS.
3. The transient fallback bounded to 1 us (``optran``), so that a failing operating point
   costs about 20 s, and a seed whose loop cannot be read still prints its start, code-0 swing
   and detector error, without any figure of the loop. An operating point more than 0.5 V from
   half of vdd is left out and the hold voltages are not corrected towards it, because a
   correction from such a point had carried the holds of every later code off as well. Before
   this, five seeds ran past the bench's 8 min in their fallbacks and gave no figure at all,
   not even their start.

The cause inside the devices is the one of the solver stops at comparator edges (no voltage
limiting in the kit's PSP), and the seeds without a threshold stay open.

Solver option trtol
-------------------

The solver stops at comparator edges (see "Solver stops at comparator edges") come from
Newton steps that run off in the kit's PSP, which has no voltage limiting, and from retries that
start again from the failed iterate. ``trtol=1`` in the configuration's solver options keeps the
time steps at the edges short enough that the first iteration does not run off. With it, the
``peakdet`` and ``peakreal`` benches ran to the end at tt, slow and fast, and so did the ``cal``
runs at the three corners and on four seeds at slow, with no solver stop (runs of revisions
6310cd2 to 97b15ba, made while the new detector was merged).

Start row apart from the loop
-----------------------------

In the clean-clone CI run of revision 8bd9072 the loop's operating points still failed on some
seeds, and ngspice reported those failures as errors, which void the whole run of a seed, its
start from the supply ramp included. The locked start row then had no figure for those seeds.
The ``mc`` bench is therefore again the transient deck that starts each seed from the supply
ramp and reads the threshold from the growth after a code step, and the threshold of the
linearised loop, the code-0 swing, its frequency, the decay and the detector's error run in
their own bench, ``mcloop``. The own rows on the threshold read ``mcloop``, and so does the
margin row ``loop_margin_seeds``, while the locked ``mismatch_margin`` stays on the growth fit
until the loop's operating points converge on every seed.

Planted fault at slow
---------------------

The clean-clone CI run of revision e2c6332 ended in SIGNOFF FAIL on its planted fault alone.
With the lead capacitor wired straight to xb, the ``stab`` bench read 46.1 and 46.5 degrees for
cc_b at tt and fast, but at slow its operating point failed gmin and source stepping and the
transient fallback stopped on timestep too small, and a run that gives no value is no catch.
The bench's ``.nodeset`` held every node at 1.65 V, half of the typical supply. At half of each
corner's own supply, and with ``mid`` set too, every operating point of that run converged by
gmin stepping and read 46.1 degrees at slow, and the bench without the fault reads the same
margins as before at tt, slow and fast.

Headroom of the input stages at slow
------------------------------------

The input pairs are now 100 um (PMOS) and 32 um (NMOS) at L = 2 um, and every bias mirror has
fingers twice as wide at the same finger count, so the tails carry the same current at a lower
saturation voltage. At ss, 3.0 V and −40 C the PMOS tail keeps 0.41 V at rest (0.36 V before)
and the NMOS tail 0.53 V (0.47 V), in a DC sweep of one ``iccii`` schematic. At ±0.6 V the
tails still fall to 0.09 and 0.17 V, where the pairs also steer fully at the slow bias
(21.5 uA a tail), so the target of saturated tails over ±0.6 V is not met.

PMOS pairs in wells on their own sources gave 0.15 V more headroom but were not kept. The
body effect of the NMOS pair's signal device bends its half of the stage, and the PMOS half
bent the other way as long as its well sat on vdd. Without that balance the Y→X gain took a
slope of about 5 %/V and read 2 to 3 % over ±0.45 V even at tt. For the same reason the
NMOS degeneration is 17.4 kOhm, 10 % above the PMOS one: 0.9 and 1.0 times read 1.4 and 1.1 %
at slow in the design deck, 1.1 times 0.8 %.

On the drawn core the ``conveyor`` bench reads 1.12 % (``iccii``) and 1.14 % (``iccii_soft``)
over ±0.45 V at slow, against 9.3 and 8.9 % before, and 0.26 and 0.02 % at tt and fast. The
slow rows are still missed, at the edge of the swing where the pair steers.

The wider pairs load the gain node, and ``corestab`` fell to 52.8 degrees at fast (cc_a at
code 31) with the 10 um Miller cap of ``iccii_soft``. A 12 um cap gave 55.4 degrees back, but
the ``mcloop`` bench at tt then read the threshold at 21.8 (14.6 before the new stages, 17.8
with them and the old cap), where the swing at code 0 ran to 966 mV at −26 % in frequency.
Both conveyors now take a nulling resistor in the Miller path (see "Nulling resistor in the
Miller path"), and the lead capacitor beside R3 was retuned on that core.

Nulling resistor in the Miller path
-----------------------------------

The follower's lag at w0 is close to w0 over the unity-gain frequency of its loop, which the
Miller cap sets. A resistor in series with the cap adds a zero to the loop, but the same zero
appears in the follower's closed-loop gain and cancels there, so the resistor buys phase
margin and leaves the lag as it was. The cap must shrink for the lag to fall, and the resistor
holds the margin. In a design deck of the extracted core with the loads of ``corestab`` and
each Y driven from a source (not kept), the lag of cc_a at fast read 5.40 degrees with an
8 um cap for every resistor from 0 to 33 kOhm.

The zero has to sit near the crossover. With the 8 um cap in ``iccii_soft``, 2 to 8 kOhm
moved the margin of cc_a at code 31 and fast by less than 2.5 degrees, 33 kOhm took it from
48.6 to 55.4 degrees, and 66 kOhm lost it again (49.4), as the resistor's pole with the gain
node's capacitance came down. The cells now carry:


Cell       Miller cap     Nulling resistor (rppd)    Zero
========== ============== ========================= ==========================
iccii      5 um (38 fF)   0.5 × 96 um (49.7 kOhm)    near 84 MHz
iccii_soft 9 um (123 fF)  0.5 × 48 um (24.9 kOhm)    near 52 MHz
========== ============== ========================= ==========================

``signoff run signoff/core.toml`` reads ``corestab.pm_min_deg`` at 59.4, 60.7 and 58.1 degrees
at tt, slow and fast (56.2, 56.9 and 55.4 with the 12 um cap alone), each time cc_a at code 31.
The lags at w0 in the design deck at tt fell from 9.82 to 6.98 degrees (cc_a) and from 5.5 to
3.8 degrees (cc_b and cc_c), so the three sum to 14.6 degrees in place of 20.8 at tt, 16.8 in
place of 24.5 at slow and 12.6 in place of 17.6 at fast. A 4 um cap in ``iccii`` lags only
0.3 degrees less and left cc_c at 55.1 degrees at fast, so it was not taken. The ``stab`` bench
reads 66.2, 62.7 and 74.0 degrees for cc_a, cc_b and cc_c at tt, 67.2, 63.5 and 75.0 at slow,
and 65.1, 61.8 and 73.3 at fast, and the planted open lead resistor still reads 38.6 and 38.3
degrees for cc_b at tt and slow.

Lead capacitor on the compensated conveyors
-------------------------------------------

With less lag the threshold fell by about 12 codes. With Cl3 still 1.2 pF, the ``mc`` bench
without mismatch read 9.30, 7.20 and 10.76 at tt, slow and fast, a code-0 swing of 200 mV at
slow and a calibrated code of −0.03 there. Cl3 is now 13.8 um square (0.29 pF), which reads:

================================ ======= ======= =======
Figure (``mc``, no mismatch)     tt      slow    fast
================================ ======= ======= =======
th_code                          14.35   12.29   15.64
amp_code0_mv                     368     269     488
f_code0_err_pct                  −2.46   −1.29   −3.20
cal_code                         10.1    5.47    13.0
================================ ======= ======= =======

A 0.40 pF cap read 13.75 at tt, so the threshold moves about 0.56 codes a 0.1 pF. Cl beside R1
stays at 4 pF. In the decaying swing after the code step (``mc`` waveform, 22 to 30 us), v1
leads v2 by 88.6, 88.8 and 88.3 degrees at tt, slow and fast, against 88.3, 88.6 and 88.0 with
Cl3 at 1.2 pF. More lead beside R1 would centre that, but it would also lower the threshold,
and only 0.29 pF is left beside R3 to take back.

The code-0 swing at fast stays above the 460 mV of the architecture. It rises about 23 mV a
code there, so 460 mV needs the threshold near 14.4 at fast. The lead caps shift every corner
alike, which would put tt near 13.1 and slow near 11. Open.

Over the 20 mismatch seeds at slow, every seed started and read its threshold, from 9.56 to
14.24 (seeds 11 and 12 below the 10 of the range), and the calibrated margin was 3.33 codes or
more. Two seeds, 11 and 18, still ran at code 0 in the large state, with 648 and 682 mV at
−21.7 and −21.0 % in frequency, where six of 20 did on the former conveyors. On both, the mean
of v2 sat 46 to 64 mV below ``mid`` while the swing grew and about 145 mV below once it had
run away, the mechanism of "Large low-frequency state at slow". The other 18 seeds held 241 to
313 mV at code 0, within −2.2 % in frequency. Open.

Segments of a drawn resistor
----------------------------

The layout script joins a resistor's segments alternately at top and bottom and takes both
ends from the bottom, so every resistor needs an even number of segments. The first drawing
of the nulling resistor of ``iccii_soft`` in three segments left one end on the top, and lvs
failed (9 rppd in the layout against 8). It now has four segments of 12 um.

Operating points from the seed's resting state
----------------------------------------------

Each operating point of the whole circuit began from the deck's few nodesets at half of vdd,
and every one of them went through gmin stepping, about 1500 Newton iterations, since
ngspice starts each ``op`` afresh and the kit's PSP has no voltage limiting to hold a
diverging iteration near the solution. With a nodeset on each of the 231 named nets at its
value from a converged operating point, the same operating point at slow converged in 14
iterations without gmin stepping, and again after a 10 mV change of a hold. Nodesets on the
62 nets of the loop, mid and the bias lines alone did not converge, nor with the detector
added; the comparator's latch, the level shifters and the ladder's switch nodes are needed
too, since each can settle on either side.

The ``mc`` bench therefore lets every seed rest at code 31 after the supply ramp (8 us, the
swing on v2 below 1.6 mV at the end on the 20 seeds), takes the last value of each net of the
list in ``tools/nodesets.py`` as its nodeset through ``alterparam`` and ``reset``, and then
runs the operating points and admittance sweeps at each code. The nodesets go back to 0 V and
the circuit is reset again before the second transient, which starts from the supply ramp and
steps from code 0 to three codes above the threshold; with the resting values left in place,
that transient's first operating point at zero supply had gone through gmin stepping. In a
``signoff sim`` run of ``mc`` at tt, slow and fast and on the 20 seeds at slow, no operating
point of the loop needed gmin stepping, every seed read its threshold (7.97 to 16.55 at slow),
and each seed took about 3.5 min with eight runs at a time. The locked start and margin rows
and the threshold, code-0 and decay rows now all read this one bench, and the growth fit is no
longer used.

Follower offset over mismatch
-----------------------------

Over the mismatch seeds at slow the detector's error reached −20.1 mV (``mcloop``), against
±10 mV. The kit gives sg13_hv_nmos a threshold sigma of 7 mV·um over the root of the gate area,
so XM1 and XM3 at 4/1 um differ by 4.9 mV (one sigma). The body effect scales that offset by 1/n
on its way to the hold, and it scales the reading's slope against the swing by the same 1/n, so
the offset enters the swing almost one for one. The sinks matter less: with XM4 and XM5 three
times wider and longer, no seed's reading moved by more than 1.9 mV.

The followers are now 12/3 um, XM4 is 3/30 um and XM5 two fingers of 3/30 um. Every W/L is the
same as before, so the currents, the crest-current density of the replica and its 0.4 uA at 0.6
of the crest current stay. The figures below come from a detector-only deck at slow: v2 is a
3.98 MHz sine around ``mid`` through 1 kOhm and 20 pF, ``ibias`` comes from a 10 uA source, the
comparator is held in reset, and the reading is averaged over 16 periods of a settled 299 mV
swing. Each seed's error is its reading, mapped to a swing through the same deck without
mismatch, less its measured swing.

.. list-table::
   :header-rows: 1

   * - Followers, sinks
     - Error over 20 seeds
     - Sigma
     - Reading at 299 mV
     - Slope
     - Load on v2
   * - 4/1 um, 1/10 and 2/10 um
     - −10.3 to +9.3 mV
     - 5.7 mV
     - 203.2 mV
     - 0.738
     - 57 fF, 0.37 % of 1/R2
   * - 12/3 um, 3/30 and 6/30 um
     - −3.5 to +3.1 mV
     - 1.9 mV
     - 196.4 mV
     - 0.718
     - 94 fF, 0.37 % of 1/R2

The added 37 fF is the gate of XM1. About 50 fF of the rest is the end of R1, and the
conductance is R1 alone. On the 20 pF of C2 the increase moves the frequency by about −0.1 %.
The reading's spread between tt, slow and fast at a 200 mV swing fell from 2.1 to 1.1 mV.

The longer channels lower the reading at 200 mV by about 4 mV, which raised the ``peakdet``
threshold by 5 to 7 mV. The comparator's trim capacitors C3 and C4 are now 21.1 um square in
place of 20.2 um, which scales vref by 0.62 in place of 0.64.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ``peakdet`` threshold error, before
     - +3.25 mV
     - +1.25 mV
     - +3.25 mV
   * - ``peakdet`` threshold error, new followers, old trim
     - +9.25 mV
     - +8.25 mV
     - +8.25 mV
   * - ``peakdet`` threshold error, new trim
     - +3.25 mV
     - +2.25 mV
     - +3.25 mV
   * - ``peakdet`` offset shift, new trim
     - 1.0 mV
     - 1.0 mV
     - 2.0 mV
   * - ``peakreal`` threshold error, new trim
     - +0.69 mV
     - −0.31 mV
     - +0.89 mV

The ``cal`` run at tt on the drawn core then reads code 9, 203.1 mV, a frequency error of
−3.17 %, −51.96 dBc and a quadrature error of 1.66 degrees, with done at 178 us.

Detector reading in the code-0 window
-------------------------------------

The ``mcloop`` bench reads the detector between 11 and 15 us, 8 to 12 us after en, and the
reading there has not settled. Without mismatch at slow it falls from 261 mV in the first
microsecond of the window to 220 mV in the last, while the swing holds at 298.6 mV. A fit of a
decaying exponential to the period means gives a time constant of 3.4 to 3.7 us, which is the
slower pole of the replica's two 500 kOhm and 2 pF sections with the wcs resistors, and an
excess of 62 to 99 mV at 11 us. The excess is larger on seeds with a smaller swing, so across
seeds the reading in the window rises only about 0.6 mV a mV (a least-squares fit over 15 runs
gives 0.605), against the detector's own 0.72. The old constants of the post (0.655) came from
such a fit. Mapping with the fitted slope does not help, as the window errors then read −19.6
to +2.6 mV.

Over the 20 seeds at slow with the new followers, 14 sat in the normal state and were read,
five (10, 13, 14, 16 and 17) ran in the large state at 630 to 658 mV, and seed 19 had not
finished its operating points. Each error below maps the reading with the constants given at
the end of this entry. In the window the errors spread from −17.5 to +9.4 mV. Taken from the
settled end of each fit they lie within −4.8 to +2.6 mV, which is the detector's own part and
agrees with the detector-only deck.

.. list-table::
   :header-rows: 1

   * - Seed
     - Swing
     - Mean of v2 from ``mid``
     - Error in the window
     - Error settled
   * - 1
     - 260.4 mV
     - +15.1 mV
     - +6.0 mV
     - −1.1 mV
   * - 2
     - 240.8 mV
     - +97.9 mV
     - +6.6 mV
     - +2.6 mV
   * - 3
     - 332.8 mV
     - −26.7 mV
     - −3.4 mV
     - +0.2 mV
   * - 4
     - 261.4 mV
     - −14.0 mV
     - −3.9 mV
     - −1.2 mV
   * - 5
     - 281.8 mV
     - +24.3 mV
     - −2.8 mV
     - −0.7 mV
   * - 6
     - 206.1 mV
     - +103.0 mV
     - +9.4 mV
     - −1.8 mV
   * - 7
     - 305.0 mV
     - −8.0 mV
     - −17.5 mV
     - +1.0 mV
   * - 8
     - 293.4 mV
     - −6.9 mV
     - −15.6 mV
     - +0.2 mV
   * - 9
     - 269.3 mV
     - +19.9 mV
     - +4.7 mV
     - +0.5 mV
   * - 11
     - 283.1 mV
     - +43.7 mV
     - −0.8 mV
     - +1.1 mV
   * - 12
     - 264.8 mV
     - −18.8 mV
     - −0.9 mV
     - −2.4 mV
   * - 15
     - 291.1 mV
     - +18.0 mV
     - −0.5 mV
     - −1.4 mV
   * - 18
     - 307.1 mV
     - +5.3 mV
     - −2.2 mV
     - −1.4 mV
   * - 20
     - 314.2 mV
     - −11.6 mV
     - −10.4 mV
     - −4.8 mV

The two seeds read lowest in the window (7 and 8) carry the smallest excess at 11 us (62 and
65 mV against 83 mV without mismatch), so the start-up of each seed, and not the detector,
sets most of the spread there.

A calibration decides 40 us after release at the earliest, long after the replica has
settled, so the window's error is a matter of the bench's timing. It goes away if the detector
is read 20 us or more after en, or if the replica's sections settle faster. In the
detector-only deck at slow, with v2's mean stepped by 50 mV at a 300 mV swing, the reading
stood 13.3, 10.8 and 4.6 mV off 2, 4 and 8 us after the step with the 2 pF sections, and 2.9,
1.1 and 0.7 mV with 1 pF sections, whose ripple on ``rep`` rose from 0.07 to 0.27 mV peak to
peak. The ``mc`` bench now opens its code-0 window 23 us after en, with the 2 pF sections
kept. The post maps the reading to a swing with constants from the nominal ``mc`` run at slow
on revision 30c260a, a reading of 170.5 mV at a code-0 swing of 269.3 mV, and the detector's
own slope of 0.721 mV a mV, read from the detector-only deck at 209 and 329 mV without
mismatch. In the clean-clone CI run of revision fca030b the error then read −4.0 to +4.6 mV on
the 18 seeds in the normal state, and −10.2 and −9.4 mV on the two in the large state.

Frequency at the crossings with low passives
--------------------------------------------

The first whole calibrations at the four crossings (revision 21fbdbe) all converged, but the
frequency after them was 6.34 % and 6.51 % below w0 at ``hot_low`` and ``slow_bcs``, against
the 6 % of the frequency row, and 2.4 to 4.2 % below at the other crossings and the sign-off
corners. Both failing crossings pair the low passives, which put w0 near 4.9 MHz, with a 3.0 V
supply. The error is the sum of the conveyors' current gains below one (0.964 to 0.989 from X
to Z at the crossings), the capacitance on v1 and v2 and the followers' lag, each a larger
fraction of the period at the higher w0. C1 and C2 are the specification's 20 pF, so the
error cannot be trimmed out in them; the X to Z gain (``conveyor_gain_xz``) is the lever, and
it stays open.

Comparator offset on a seed
---------------------------

In the calibration of 20 seeds at slow on the compensated conveyors and the larger followers,
seed 1 ended at code 8 with 153.5 mV, below the amplitude row's 180 mV. A copy of its run that
also wrote the detector's and the comparator's nets shows the detector reading correctly:
V(pk) − V(rep) was 90 mV at the 153.5 mV swing of trial code 8, where its transfer without
mismatch gives 87 mV. The comparator, whose trip sits near 0.62 of vref (124 mV), still
decided high in that window, and low at readings of 67 and 79 mV at codes 10 and 9, so on
this seed it trips between 80 and 89 mV, about 38 mV early. Its input pair is 8/1 um, and the
sampling capacitors and the latch add their own mismatch. The seeds' mismatch draws all moved
when the conveyors gained their nulling resistors, so this seed is not the seed 1 of earlier
runs. A larger input pair, or an offset-cancelling comparator, is the fix; it is open.

Full-wave reading of v2
-----------------------

The specification names a full-wave peak detector on v2, and ``peakdet`` holds the upper crest
of v2 alone. The ``peakdet`` bench now also drives v2 with a second harmonic of 0.125 of one
sign and then of the other, which gives crests of 0.875 and 1.125 of the amplitude with the
larger one below the mean and then above it. The two thresholds sit at 218.3 and 187.3 mV at tt,
31 mV apart, against the 5 mV of the row ``peakdet_mirror_shift``. Nothing in the other benches
gives v2 unequal crests, so no figure showed this before.

Three full-wave forms were simulated. Each met the row where it was run (form 3 at tt only),
and each was left out, because each moved ``detector_error_seeds`` on seeds 11 and 18, which
run in the large state at code 0, much further than a tenth beyond the −10.18 mV of the present
detector. The figures come from
``signoff sim`` runs of the schematic detector with the extracted conveyors, on revision
d55b8fc with the change in the working tree. For each form the ``mc`` post's mapping from the
reading to a swing was taken anew from its own nominal run at slow and the slope of a
detector-only deck at slow between 209 and 329 mV (0.725, 1.482 and 0.739 mV a mV), as for the
present detector.

.. list-table::
   :header-rows: 1

   * - Form
     - Mirror shift, tt
     - Detector error, other 18 seeds
     - Seeds 11 and 18
     - Other figures
   * - Half the peak to peak: a second hold, charged by a follower on xa taken through 4 pF
       and 500 kOhm about the mean of v2, averaged with the upper hold into pk
     - 1 mV
     - −3.2 to +6.6 mV
     - −76.9 and −80.5 mV
     - calibration of seed 1 at slow ended at 126.4 mV
   * - Peak to peak of v2 alone: v2 through 4 pF onto a node clamped at its lower crest with a
       0.1 uA bleed, the hold's follower on that node, the replica through the same two
       gate-source voltages, and vref sampled onto both sides of the comparator
     - 2 mV
     - −1.9 to +1.8 mV
     - −27.3 and −26.9 mV
     - ``decay_from_code0_seeds`` 9.19 mV on seed 11; the four calibrated seeds at slow
       197.0 to 210.7 mV
   * - The larger crest: the follower on the coupled xa charges the one hold beside the
       follower on v2, with the replica at 0.2 uA
     - 1 mV
     - −4.0 to +5.8 mV
     - −48.0 and −49.8 mV
     -

The causes, read from the ``mc`` waveforms:

- In the large state cc_a's input stage runs out of headroom, and xa's upper crest stops at
  415 mV about its mean while v2's lower crest reaches 602 mV (seed 11). A reading through xa
  misses the lower crest there (forms 1 and 3).
- The two followers of form 3 share the hold where the crests are close, as at the nominal
  point, which lifts the reading there by about 11 mV above the present detector's and with
  it the mapping's constants.
  Where one crest dominates, as in the large state, one follower carries the charge alone.
- The mapping is a straight line through the nominal swing of about 270 mV. The followers'
  slope falls with the swing through the body effect, so form 2's reading of the half peak to
  peak at 646 and 686 mV maps 27 mV low. The present detector reads the upper crest, which is
  6.7 % above the mean crest on those two seeds, and that offsets the same compression to
  about −10 mV.
- Form 2's clamp carries its bleed at rest. Through the 4 pF its transconductance, estimated
  at 3.8 uS at −40 C from the 0.1 uA bleed, loads v2 by about 0.8 % of 1/R2 in the linearised
  loop, and the ``mc`` threshold code fell by 0.74 at slow. Seed 11's threshold fell from 9.65
  to 8.95 and its decay code from 13 to 12, where its large state still holds 9.2 mV after
  15 us. The large state does not see that conductance, which acts only near rest.

Each form adds devices to ``peakdet``, which redraws the mismatch of the comparator and the
level shifters behind it on every seed; the conveyors' draws come first and stay. The
calibration of seed 1 at slow with form 1 ended at 126.4 mV from such a redrawn comparator
offset. In a copy of the same seed at tt that also wrote the detector's nets, the reading
followed the swing (134.3, 80.8, 65.6 and 49.0 mV at 223, 144, 119 and 90 mV), and the
comparator decided high at 65.6 mV and low at 49.0 mV, about 60 mV of reading early.

Form 2 reads twice the amplitude against twice the scaled vref, which halves the comparator's
offset as seen from the swing, and all four seeds calibrated within 180 to 300 mV with it. It
is the candidate once the large state is gone from the seeds at slow and the clamp's
conductance at rest no longer loads the loop.
