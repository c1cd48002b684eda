Crossings
=========

The sign-off corners pair slow transistors with the cold end and 3.0 V, and fast transistors
with the hot end and 3.6 V, and move the passives with the transistors. The specification's
ranges also allow the pairings below, so each block's shortest bench is run once at each of
them, outside CI. The corners are defined in ``crossings/crossings.toml``, which includes the
sign-off configuration and adds four corners, so the benches, cells and rows are the same ones
that CI runs. The logic supply sits at the end of its range that is hardest for the level
shifters at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - Passives
     - vddd
   * - ``cold_high``
     - ss
     - 3.6 V
     - −40 C
     - wcs
     - 1.08 V
   * - ``hot_low``
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - 1.32 V
   * - ``slow_bcs``
     - ss
     - 3.0 V
     - −40 C
     - bcs
     - 1.08 V
   * - ``fast_wcs``
     - ff
     - 3.6 V
     - 85 C
     - wcs
     - 1.32 V

``make crossings`` runs the ``bias``, ``r4dac``, ``lvlshift``, ``peakdet``, ``conveyor``,
``stab`` and ``startup`` benches at the four crossings, at most two runs at a time, and writes
the table below to ``build/crossings/table.rst``. ``make supply_order`` runs the supply-order
deck of the section below at one corner (``CORNER=tt`` by default).

Results
-------

The tables come from one ``make crossings`` run on revision 3896479 (``CROSSING_JOBS=4``),
whose ladder gate drivers were later taken back (design notes, "Kick of the code step"), with
the drawn conveyors (their extraction with each transistor's fingers merged) and the
schematics of the other cells, beside other simulations. The run on revision 3bdb14a, before
the conveyors' currents were switched by bias-good and the ladder's gate drivers were rebuilt,
agrees within 2 mV of swing and offset and 0.2 degrees of phase margin, apart from the
start-up times at ``hot_low`` and ``slow_bcs`` (4.18 and 3.73 us then, 4.06 and 3.47 us now). A solver stop is an ngspice "timestep too
small", and its run gives no figures.

The ladder is monotonic with a DNL of at most 0.07 LSB at every crossing. The level shifter's
output stays below 0.5 uV while vddd is absent, with its latch started in the state that drives
the output high. Every follower loop keeps at least 61 degrees, and the bias starts within
0.04 us.

The following fail at the crossings and are listed in ``signoff/pending``:

- At ``hot_low`` (ff, 85 C, 3.0 V) and ``slow_bcs`` (ss, −40 C, bcs passives) the swing at
  code 0 runs away to 1023 and 893 mV. The threshold code is higher there, and the excess gain
  at code 0 passes the compressor's largest conductance, which it reaches near 0.5 V.
- ``mid`` ripples 12 to 135 mV at code 0 against 2 mV, and sits up to 96 mV off half of vdd.
- ``peakdet`` stops on "timestep too small" at ``hot_low`` and ``slow_bcs`` (node ``mid``), and
  reads −10.7 mV at ``fast_wcs`` against ±10 mV.
- The conveyor's Y→X gain over ±0.45 V and its X→Z gain at ``mid`` miss their budgets at some
  crossings, as at the sign-off corners.

startup
~~~~~~~

====================  ==========  ==========  ==========  ==========
figure                cold_high   hot_low     slow_bcs    fast_wcs
====================  ==========  ==========  ==========  ==========
run                   ok          ok          ok          ok
vhigh                 0.27584     0.99727     0.81411     0.35086
vlow                  -0.28172    -1.048      -0.97215    -0.36634
trun                  1.0648e-05  1.0851e-05  1.0679e-05  1.0832e-05
tup                   1.2862e-05  1.4055e-05  1.3918e-05  1.3714e-05
tdown                 1.2707e-05  1.4192e-05  1.3466e-05  1.3549e-05
isup                  -0.0017656  -0.0031308  -0.0022518  -0.0023833
mid_pp                0.012154    0.13531     0.083578    0.016038
cycle_start           4.5284e-05  4.5062e-05  4.5028e-05  4.5192e-05
cycle_stop            4.997e-05   4.9936e-05  4.9918e-05  4.9972e-05
mid_dc                0.0063157   0.039656    0.08244     -0.096378
x_dc_a                -0.011291   -0.0051012  0.0025333   -0.0088597
x_dc_b                -0.011305   0.013424    0.057035    -0.0088286
x_dc_c                -0.011386   0.0022535   0.061343    -0.0089488
t90_us                2.7073      4.0553      3.4657      3.5493
amp_init_mv           278.78      1022.6      893.13      358.6
idd_ma                1.7656      3.1308      2.2518      2.3832
mid_ripple_mv         12.154      135.31      83.578      16.038
mid_offset_mv         6.3156      39.656      82.44       96.378
mid_offset_signed_mv  6.3156      39.656      82.44       -96.378
x_offset_a_mv         -11.291     -5.1012     2.5333      -8.8597
x_offset_b_mv         -11.305     13.424      57.035      -8.8286
x_offset_c_mv         -11.386     2.2535      61.343      -8.9488
====================  ==========  ==========  ==========  ==========

stab
~~~~

=====================  =========  =======  ========  ========
figure                 cold_high  hot_low  slow_bcs  fast_wcs
=====================  =========  =======  ========  ========
run                    ok         ok       ok        ok
code_0_mid_offset_mv   8.7815     57.665   103.87    -94.084
code_31_mid_offset_mv  8.8523     57.786   103.99    -94.033
fu_a_code0_mhz         17.44      21.444   21.586    17.331
pm_a_code0_deg         61.871     62.136   61.647    62.105
fu_a_code31_mhz        19.125     24.213   24.358    18.972
pm_a_code31_deg        62.086     63.162   62.442    62.462
pm_a_deg               61.871     62.136   61.647    62.105
fu_b_code0_mhz         23.915     30.026   30.295    23.614
pm_b_code0_deg         63.733     62.845   62.223    64
fu_b_code31_mhz        23.781     29.848   30.114    23.482
pm_b_code31_deg        63.505     62.494   61.858    63.777
pm_b_deg               63.505     62.494   61.858    63.777
fu_c_code0_mhz         30.391     37.621   38.043    29.975
pm_c_code0_deg         67.653     68.451   67.999    67.86
fu_c_code31_mhz        30.464     37.695   38.127    30.041
pm_c_code31_deg        67.251     67.864   67.427    67.452
pm_c_deg               67.251     67.864   67.427    67.452
=====================  =========  =======  ========  ========

bias
~~~~

===========  ======================  ======================  ======================  ======================
figure       cold_high               hot_low                 slow_bcs                fast_wcs
===========  ======================  ======================  ======================  ======================
run          ok                      ok                      ok                      ok
ib_final     1.4705e-05              2.7656e-05              1.9721e-05              2.0016e-05
idd_off      2.1305e-10              6.8627e-10              2.0327e-10              8.7526e-10
idd_on       6.0816e-05              0.000109                7.8091e-05              7.956e-05
t_set        5.0357e-06              5.0289e-06              5.035e-06               5.0389e-06
t_good       5.6456e-06              5.8499e-06              5.6761e-06              5.8304e-06
t_good2      1.4736e-05              1.9077e-05              1.8402e-05              1.4867e-05
bgood_vdd_v  2.6517..2.6517          2.8603..2.8603          2.7593                  2.6753..2.6753
bgood_at_2v  1.3555e-06..1.3555e-06  1.7506e-06..1.7506e-06  1.1295e-06..1.1296e-06  2.0913e-06..2.0913e-06
start_us     0.03572                 0.028937                0.035017                0.038927
bgood_us     0.64564                 0.8499                  0.67607                 0.83041
ib_ua        14.705                  27.656                  19.721                  20.016
ibias_ua     60.816                  109                     78.091                  79.56
ioff_ua      0.00021305              0.00068627              0.00020327              0.00087526
===========  ======================  ======================  ======================  ======================

peakdet
~~~~~~~

==========  ================  =====================================================  =====================================================  ==============
figure      cold_high         hot_low                                                slow_bcs                                               fast_wcs
==========  ================  =====================================================  =====================================================  ==============
run         ok                solver stop: timestep too small at 52.26 us, node mid  solver stop: timestep too small at 65.75 us, node mid  ok
out_start   1.092e-06                                                                                                                       1.5975e-06
tup         4.4258e-05                                                                                                                      2.7261e-05
tclk        4.4252e-05                                                                                                                      2.7253e-05
pk_v        1.0554..1.0554                                                                                                                  1.2024
rep_v       0.88846..0.88846                                                                                                                1.0409..1.0409
iavg        -2.7992e-06                                                                                                                     -7.2313e-06
thr_mv      206.25                                                                                                                          189.25
thr_err_mv  6.2525                                                                                                                          -10.748
decide_ns   5.86                                                                                                                            8.02
idd_ua      2.7992                                                                                                                          7.2313
==========  ================  =====================================================  =====================================================  ==============

r4dac
~~~~~

================  =========  ========  ========  =========
figure            cold_high  hot_low   slow_bcs  fast_wcs
================  =========  ========  ========  =========
run               ok         ok        ok        ok
r0_ohm            1888       1604.7    1576.5    1926.1
r31_ohm           2393.4     2030.7    2003.2    2432.5
r15_ohm           2132.6     1810.8    1783      2171.1
r16_ohm           2148.9     1824.5    1796.8    2187.5
r2_ohm            2171.5     1816      1783.5    2212.2
centre_ohm        2140.7     1817.7    1789.9    2179.3
centre_lsb        -1.8893    0.12239   0.46554   -2.0123
r0_swing_hi_ohm   1888.1     1604.7    1576.8    1926.1
r0_swing_lo_ohm   1887.9     1604.5    1576.2    1926
r31_swing_hi_ohm  2395.3     2031.9    2007.1    2433.1
r31_swing_lo_ohm  2391.9     2029.7    2000.1    2432
step_min_ohm      15.917     13.5      13.001    16.213
step_max_ohm      16.778     14.041    14.716    16.489
monotonic         1          1         1         1
dnl_max_lsb       0.02911    0.021767  0.069238  0.0093381
================  =========  ========  ========  =========

lvlshift
~~~~~~~~

============  ===========  ===========  ===========  ===========
figure        cold_high    hot_low      slow_bcs     fast_wcs
============  ===========  ===========  ===========  ===========
run           ok           ok           ok           ok
m_ur          6.3824e-10   4.6212e-10   6.3211e-10   4.3576e-10
m_uf          2.2367e-09   2.725e-09    2.5392e-09   2.3181e-09
m_dr          3.9427e-10   3.5436e-10   4.447e-10    3.0901e-10
m_df          3.9585e-09   2.6823e-09   3.6861e-09   2.8669e-09
m_off         1.7791e-09   4.8247e-07   7.9468e-09   1.6297e-07
m_vg          0.01585      0.0073803    0.010961     0.010511
m_ih          -1.0686e-06  -5.5663e-07  -7.0872e-07  -8.2166e-07
m_il          -1.0613e-06  -5.4521e-07  -7.014e-07   -8.0863e-07
up_rise_ns    0.63824      0.46212      0.63211      0.43576
up_fall_ns    2.2367       2.725        2.5392       2.3181
dn_rise_ns    0.39427      0.35436      0.4447       0.30901
dn_fall_ns    3.9585       2.6823       3.6861       2.8669
off_max_v     1.7791e-09   4.8247e-07   7.9468e-09   1.6297e-07
detect_max_v  0.01585      0.0073803    0.010961     0.010511
idd_hi_ua     1.0686       0.55663      0.70872      0.82166
idd_lo_ua     1.0613       0.54521      0.7014       0.80863
============  ===========  ===========  ===========  ===========

conveyor
~~~~~~~~

====================  ===========  ===========  ===========  ===========
figure                cold_high    hot_low      slow_bcs     fast_wcs
====================  ===========  ===========  ===========  ===========
run                   ok           ok           ok           ok
idd_ua                453.416      840.267      597.328      620.537
idd_soft_ua           720.12       1341.59      954.256      984.052
vos_mv                -11.4705     -30.2978     -35.877      1.19193
vos_soft_mv           -11.4688     -30.2875     -35.8647     1.18972
gyx_4m                0.99939      1.011        1.0073       0.99904
phyx_4m               173.84       175.02       175.13       173.77
gxz_4m                0.98918      0.96402      0.9723       0.98907
phxz_4m               -178.67      -178.91      -178.95      -178.62
gxz_soft_4m           0.93242      0.89046      0.90754      0.93074
phxz_soft_4m          179.93       -179.63      180.21       180.04
phyx_soft_4m          171.12       172.92       173.12       170.99
a1                    1.2053e-10   1.4816e-10   1.4871e-10   1.2272e-10
a2                    -2.349e-11   -2.0183e-11  -2.188e-11   -2.2374e-11
a3                    -1.4126e-10  -1.7225e-10  -1.7501e-10  -1.387e-10
a4                    2.3459e-11   2.2637e-11   2.2591e-11   2.3243e-11
a5                    1.3618e-10   1.601e-10    1.6378e-10   1.3363e-10
a6                    -1.2492e-11  -1.1833e-11  -1.1971e-11  -1.229e-11
a7                    -1.3734e-10  -1.6548e-10  -1.6805e-10  -1.3476e-10
a8                    1.586e-11    1.5506e-11   1.5463e-11   1.571e-11
b1                    2.1053e-10   2.6312e-10   2.5813e-10   2.1526e-10
b2                    -5.2844e-11  -4.7678e-11  -5.324e-11   -4.9517e-11
b3                    -2.8061e-10  -3.4139e-10  -3.4635e-10  -2.7574e-10
b4                    4.8431e-11   4.6929e-11   4.7467e-11   4.732e-11
comp_plain_pct        1.0839       3.41341      2.68633      1.08725
comp_soft_pct         14.2407      13.9303      14.8184      11.2943
comp_soft_2x_pct      23.7745      22.4027      24.6067      21.0479
gain_yx               0.997883     1.00012      0.998753     0.997547
gain_yx_err_pct       1.13224      6.83329      15.3914      0.439147
gain_xz               0.988713     0.9643       0.97232      0.988509
gain_xz_err_pct       1.23447      1.29004      2.33728      0.394033
soft_gain_yx          0.99775      0.999798     0.99855      0.997384
soft_gain_yx_err_pct  1.13595      6.39301      14.6505      0.456101
rx_ohm                5.11753      4.51622      4.18573      5.75768
soft_rx_ohm           4.89237      4.34382      3.99389      5.51042
====================  ===========  ===========  ===========  ===========

Rows at the crossings
~~~~~~~~~~~~~~~~~~~~~

===========================  ==================================================================================================================
row                          verdict
===========================  ==================================================================================================================
supply_current               missed on the schematic: 3.1308 mA (at most 2.5) at hot_low; 4 values from 1.7656 to 3.1308, 1 outside
startup                      met on the schematic: 4.05533 us (at most 15) at hot_low; 4 values from 2.7073 to 4.0553
phase_margin_a               met on the schematic: 61.647 deg (at least 55) at slow_bcs; 4 values from 61.647 to 62.136
phase_margin_b               met on the schematic: 61.8583 deg (at least 55) at slow_bcs; 4 values from 61.858 to 63.777
phase_margin_c               met on the schematic: 67.2513 deg (at least 55) at cold_high; 4 values from 67.251 to 67.864
bias_startup                 met on the schematic: 0.038927 us (at most 5) at fast_wcs; 4 values from 0.028937 to 0.038927
startup_stretch              met on the schematic: 4.05533 us (at most 8) at hot_low; 4 values from 2.7073 to 4.0553
peakdet_threshold            not measured: 2 of 4 runs gave no value:
r4dac_monotonic              met on the schematic: 1 (at least 1) at cold_high; 4 values from 1 to 1
r4dac_dnl                    met on the schematic: 0.0692382 LSB (at most 0.5) at slow_bcs; 4 values from 0.0093381 to 0.069238
mid_ripple                   missed on the schematic: 135.309 mV (at most 2) at hot_low; 4 values from 12.154 to 135.31, 4 outside
bias_good_supply             met on the schematic: 2.86034 V (at least 2.4, at most 2.9) at hot_low; 7 values from 2.6517 to 2.8603
level_shift_off              met on the schematic: 4.82473e-07 V (at most 0.3) at hot_low; 4 values from 1.7791e-09 to 4.8247e-07
conveyor_gain_yx             missed on the schematic: 1.00012 (at least 0.99, at most 1) at hot_low; 4 values from 0.99755 to 1.0001, 1 outside
conveyor_gain_yx_swing       missed on the schematic: 15.3914 % (at most 1) at slow_bcs; 4 values from 0.43915 to 15.391, 3 outside
conveyor_gain_xz             missed on the schematic: 0.9643 (at least 0.99, at most 1) at hot_low; 4 values from 0.9643 to 0.98871, 4 outside
conveyor_gain_xz_swing       missed on the schematic: 2.33728 % (at most 1) at slow_bcs; 4 values from 0.39403 to 2.3373, 3 outside
conveyor_soft_gain_yx        met on the schematic: 0.999798 (at least 0.99, at most 1) at hot_low; 4 values from 0.99738 to 0.9998
conveyor_soft_gain_yx_swing  missed on the schematic: 14.6505 % (at most 1) at slow_bcs; 4 values from 0.4561 to 14.65, 3 outside
conveyor_rx                  met on the schematic: 5.75768 Ohm (at most 20) at fast_wcs; 4 values from 4.1857 to 5.7577
conveyor_soft_rx             met on the schematic: 5.51042 Ohm (at most 20) at fast_wcs; 4 values from 3.9939 to 5.5104
mid_offset                   missed on the schematic: 96.3778 mV (at most 20) at fast_wcs; 4 values from 6.3156 to 96.378, 3 outside
===========================  ==================================================================================================================

Supply order
------------

``benches/supply_order.sp`` runs the whole circuit with the calibration logic in d_cosim. vddd
rises over 5 us first, vdd stays at 0 V until 20 us and then ramps to its corner value over
1 ms. en rises at 520 us, at half of vdd, the clock starts at 1030 us and reset is released at
1040 us, and the run ends at 1070 us. One step limit of 20 ns holds for the whole run, because
ngspice takes one for the analysis. It lets the quiet part of the ramp pass quickly, and the
error control takes shorter steps once the oscillator runs.

The run at tt on revision 3bdb14a (the drawn conveyors, the deck on the strobe) took 4.6 min of
wall time. Its figures are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Meaning
   * - ``bgood_vdd_v``
     - 2.54 V
     - vdd at which bias-good rises at the logic, 271 us after en
   * - ``run_vdd_v``
     - 2.54 V
     - vdd at which the clamps are released
   * - ``en_hv_early_v``, ``strobe_hv_early_v``, ``code_hv_max_v``
     - 0.25, 0.26, 0.19 V
     - largest lvlup outputs before their inputs rise, reached with vdd near 0.44 V, where no
       device of the shifter is above threshold
   * - ``en_hv_awake_v``, ``strobe_hv_awake_v``
     - 0.3 uV, 4.9 uV
     - the same once vdd is above 1 V (from 330 us)
   * - ``clamp_v2_mv``, ``clamp_v1_mv``
     - 0.002, 15.1 mV
     - largest offset of v2 from ``mid`` and of v1 from ``tap`` before en
   * - ``clamp_en_v2_mv``, ``clamp_en_v1_mv``
     - 812, 1006 mV
     - the same from en until the clamps are released
   * - ``osc_after_run_us``, ``osc_after_en_us``
     - none
     - v2 never leaves ``mid`` by 50 mV
   * - ``amp_end_mv``
     - 15.9 mV
     - swing at the end of the run

The lvlup outputs stay low and bias-good rises inside its own row's window of 2.4 to 2.9 V, but
the oscillator never starts. Once en starts the bias at vdd = 1.65 V, the conveyors leave their
loops and drive v1 and v2 up to 1 V away from ``mid`` against the clamp switches, whose gates
are at a partial vdd. At the release the circuit falls into a second DC state that holds at
3.3 V (design notes, "Supply order on the degenerated conveyors"). The failure is listed in
``signoff/pending`` as ``supply_order_latch``. No other corner of this run has been made.
