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

The tables come from one ``make crossings`` run on revision 3bdb14a, with the drawn conveyors
(their extraction with each transistor's fingers merged) and the schematics of the other
cells, two runs at a time beside other simulations. A solver stop is an ngspice "timestep too
small", and its run gives no figures.

The ladder is monotonic with a DNL of at most 0.07 LSB at every crossing. The level shifter's
output stays below 0.5 uV while vddd is absent, with its latch started in the state that drives
the output high. Every follower loop keeps at least 61 degrees, and the bias starts within
0.04 us.

The following fail at the crossings and are listed in ``signoff/pending``:

- At ``hot_low`` (ff, 85 C, 3.0 V) and ``slow_bcs`` (ss, −40 C, bcs passives) the swing at
  code 0 runs away to 1023 and 895 mV. The threshold code is higher there, and the excess gain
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
vhigh                 0.27449     0.99787     0.81586     0.3494
vlow                  -0.28032    -1.0487     -0.97438    -0.36482
trun                  1.0648e-05  1.0851e-05  1.068e-05   1.0832e-05
tup                   1.2861e-05  1.4331e-05  1.39e-05    1.3714e-05
tdown                 1.2706e-05  1.4176e-05  1.3728e-05  1.3549e-05
isup                  -0.0017723  -0.0031383  -0.0022571  -0.0023914
mid_pp                0.012043    0.13503     0.083491    0.015905
cycle_start           4.5271e-05  4.5011e-05  4.529e-05   4.5181e-05
cycle_stop            4.9956e-05  4.988e-05   4.9871e-05  4.996e-05
mid_dc                0.0067711   0.039597    0.082257    -0.095812
x_dc_a                -0.011317   -0.0050415  0.0026352   -0.008904
x_dc_b                -0.011328   0.013467    0.057508    -0.0088655
x_dc_c                -0.01141    0.002384    0.061676    -0.0089874
t90_us                2.7064      4.1759      3.7281      3.5486
amp_init_mv           277.41      1023.3      895.12      357.11
idd_ma                1.7723      3.1383      2.2571      2.3914
mid_ripple_mv         12.043      135.03      83.491      15.905
mid_offset_mv         6.7711      39.597      82.257      95.812
mid_offset_signed_mv  6.7711      39.597      82.257      -95.812
x_offset_a_mv         -11.317     -5.0415     2.6352      -8.904
x_offset_b_mv         -11.328     13.467      57.508      -8.8655
x_offset_c_mv         -11.41      2.384       61.676      -8.9874
====================  ==========  ==========  ==========  ==========

stab
~~~~

=====================  =========  =======  ========  ========
figure                 cold_high  hot_low  slow_bcs  fast_wcs
=====================  =========  =======  ========  ========
run                    ok         ok       ok        ok
code_0_mid_offset_mv   9.1904     57.596   103.61    -93.56
code_31_mid_offset_mv  9.2614     57.717   103.73    -93.509
fu_a_code0_mhz         17.505     21.547   21.701    17.388
pm_a_code0_deg         61.845     62.106   61.619    62.083
fu_a_code31_mhz        19.279     24.529   24.607    19.155
pm_a_code31_deg        62.087     63.023   62.398    62.425
pm_a_deg               61.845     62.106   61.619    62.083
fu_b_code0_mhz         23.941     30.037   30.31     23.635
pm_b_code0_deg         63.749     62.85    62.222    64.013
fu_b_code31_mhz        23.818     29.865   30.137    23.512
pm_b_code31_deg        63.536     62.529   61.881    63.812
pm_b_deg               63.536     62.529   61.881    63.812
fu_c_code0_mhz         30.414     37.603   38.031    29.991
pm_c_code0_deg         67.688     68.475   68.019    67.886
fu_c_code31_mhz        30.481     37.639   38.095    30.041
pm_c_code31_deg        67.284     67.941   67.471    67.5
pm_c_deg               67.284     67.941   67.471    67.5
=====================  =========  =======  ========  ========

bias
~~~~

===========  =============  ======================  ======================  ======================
figure       cold_high      hot_low                 slow_bcs                fast_wcs
===========  =============  ======================  ======================  ======================
run          ok             ok                      ok                      ok
ib_final     1.473e-05      2.7696e-05              1.9744e-05              2.0048e-05
idd_off      2.1305e-10     6.8627e-10              2.0327e-10              8.7527e-10
idd_on       6.0816e-05     0.000109                7.8091e-05              7.956e-05
t_set        5.0355e-06     5.0249e-06              5.0336e-06              5.0385e-06
t_good       5.6456e-06     5.8497e-06              5.6776e-06              5.8304e-06
t_good2      1.4705e-05     1.9017e-05              1.8359e-05              1.4823e-05
bgood_vdd_v  2.646..2.6461  2.8515..2.8515          2.7529                  2.6673..2.6673
bgood_at_2v  1.3555e-06     1.7505e-06..1.7505e-06  1.1295e-06..1.1295e-06  2.0913e-06..2.0913e-06
start_us     0.035481       0.024911                0.033645                0.038523
bgood_us     0.64557        0.84967                 0.6776                  0.83045
ib_ua        14.73          27.696                  19.744                  20.048
ibias_ua     60.816         109                     78.091                  79.56
ioff_ua      0.00021305     0.00068627              0.00020327              0.00087527
===========  =============  ======================  ======================  ======================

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

================  =========  ========  ========  ========
figure            cold_high  hot_low   slow_bcs  fast_wcs
================  =========  ========  ========  ========
run               ok         ok        ok        ok
r0_ohm            1888       1604.7    1576.5    1926.1
r31_ohm           2393.4     2030.7    2003.2    2432.5
r15_ohm           2132.6     1810.8    1783      2171.1
r16_ohm           2148.9     1824.5    1796.8    2187.5
r2_ohm            2171.5     1816      1783.5    2212.2
centre_ohm        2140.7     1817.7    1789.9    2179.3
centre_lsb        -1.8893    0.12392   0.46554   -2.0123
r0_swing_hi_ohm   1888       1604.7    1576.9    1926.2
r0_swing_lo_ohm   1887.8     1604.6    1576.2    1926.2
r31_swing_hi_ohm  2395.3     2031.9    2007.1    2433.1
r31_swing_lo_ohm  2391.9     2029.7    2000.1    2432
step_min_ohm      15.917     13.501    13.001    16.213
step_max_ohm      16.778     14.04     14.716    16.489
monotonic         1          1         1         1
dnl_max_lsb       0.02911    0.021703  0.069238  0.009338
================  =========  ========  ========  ========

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
idd_ua                455.287      842.507      598.888      622.812
idd_soft_ua           723.095      1345.23      956.776      987.669
vos_mv                -11.5385     -30.4046     -35.9362     1.12663
vos_soft_mv           -11.5368     -30.3941     -35.9239     1.12444
gyx_4m                0.99941      1.0111       1.0073       0.99907
phyx_4m               173.85       175.02       175.14       173.78
gxz_4m                0.98917      0.9638       0.97217      0.98904
phxz_4m               -178.67      -178.91      -178.95      -178.62
gxz_soft_4m           0.93231      0.89008      0.90732      0.93061
phxz_soft_4m          179.94       -179.62      180.22       180.04
phyx_soft_4m          171.13       172.92       173.12       171
a1                    1.2054e-10   1.4812e-10   1.4869e-10   1.2272e-10
a2                    -2.3436e-11  -2.0144e-11  -2.1839e-11  -2.2326e-11
a3                    -1.4127e-10  -1.7227e-10  -1.7502e-10  -1.387e-10
a4                    2.3418e-11   2.2618e-11   2.2566e-11   2.3209e-11
a5                    1.3618e-10   1.6008e-10   1.6377e-10   1.3363e-10
a6                    -1.2463e-11  -1.1818e-11  -1.1953e-11  -1.2266e-11
a7                    -1.3734e-10  -1.6549e-10  -1.6805e-10  -1.3476e-10
a8                    1.5832e-11   1.5494e-11   1.5447e-11   1.5686e-11
b1                    2.1042e-10   2.6301e-10   2.5801e-10   2.1522e-10
b2                    -5.2734e-11  -4.7596e-11  -5.3163e-11  -4.942e-11
b3                    -2.8063e-10  -3.4141e-10  -3.4636e-10  -2.7575e-10
b4                    4.8333e-11   4.6889e-11   4.7412e-11   4.7247e-11
comp_plain_pct        1.08553      3.43236      2.69818      1.09001
comp_soft_pct         14.2466      13.962       14.8363      11.3035
comp_soft_2x_pct      23.8226      22.4393      24.6442      21.0703
gain_yx               0.99789      1.00016      0.998761     0.997554
gain_yx_err_pct       1.1217       6.88029      15.4408      0.438482
gain_xz               0.988699     0.964095     0.972194     0.988484
gain_xz_err_pct       1.21869      1.29644      2.33283      0.391524
soft_gain_yx          0.997757     0.999834     0.998557     0.99739
soft_gain_yx_err_pct  1.12558      6.43739      14.696       0.455562
rx_ohm                5.10665      4.49775      4.17506      5.74767
soft_rx_ohm           4.88198      4.32727      3.98425      5.50087
====================  ===========  ===========  ===========  ===========

Rows at the crossings
~~~~~~~~~~~~~~~~~~~~~

===========================  ==================================================================================================================
row                          verdict
===========================  ==================================================================================================================
supply_current               missed on the schematic: 3.1383 mA (at most 2.5) at hot_low; 4 values from 1.7723 to 3.1383, 1 outside
startup                      met on the schematic: 4.17589 us (at most 15) at hot_low; 4 values from 2.7064 to 4.1759
phase_margin_a               met on the schematic: 61.6193 deg (at least 55) at slow_bcs; 4 values from 61.619 to 62.106
phase_margin_b               met on the schematic: 61.8814 deg (at least 55) at slow_bcs; 4 values from 61.881 to 63.812
phase_margin_c               met on the schematic: 67.2841 deg (at least 55) at cold_high; 4 values from 67.284 to 67.941
bias_startup                 met on the schematic: 0.038523 us (at most 5) at fast_wcs; 4 values from 0.024911 to 0.038523
startup_stretch              met on the schematic: 4.17589 us (at most 8) at hot_low; 4 values from 2.7064 to 4.1759
peakdet_threshold            not measured: 2 of 4 runs gave no value:
r4dac_monotonic              met on the schematic: 1 (at least 1) at cold_high; 4 values from 1 to 1
r4dac_dnl                    met on the schematic: 0.0692382 LSB (at most 0.5) at slow_bcs; 4 values from 0.009338 to 0.069238
mid_ripple                   missed on the schematic: 135.029 mV (at most 2) at hot_low; 4 values from 12.043 to 135.03, 4 outside
bias_good_supply             met on the schematic: 2.851542 V (at least 2.4, at most 2.9) at hot_low; 7 values from 2.646 to 2.8515
level_shift_off              met on the schematic: 4.82473e-07 V (at most 0.3) at hot_low; 4 values from 1.7791e-09 to 4.8247e-07
conveyor_gain_yx             missed on the schematic: 1.00016 (at least 0.99, at most 1) at hot_low; 4 values from 0.99755 to 1.0002, 1 outside
conveyor_gain_yx_swing       missed on the schematic: 15.4408 % (at most 1) at slow_bcs; 4 values from 0.43848 to 15.441, 3 outside
conveyor_gain_xz             missed on the schematic: 0.964095 (at least 0.99, at most 1) at hot_low; 4 values from 0.9641 to 0.9887, 4 outside
conveyor_gain_xz_swing       missed on the schematic: 2.33283 % (at most 1) at slow_bcs; 4 values from 0.39152 to 2.3328, 3 outside
conveyor_soft_gain_yx        met on the schematic: 0.999834 (at least 0.99, at most 1) at hot_low; 4 values from 0.99739 to 0.99983
conveyor_soft_gain_yx_swing  missed on the schematic: 14.696 % (at most 1) at slow_bcs; 4 values from 0.45556 to 14.696, 3 outside
conveyor_rx                  met on the schematic: 5.74767 Ohm (at most 20) at fast_wcs; 4 values from 4.1751 to 5.7477
conveyor_soft_rx             met on the schematic: 5.50087 Ohm (at most 20) at fast_wcs; 4 values from 3.9842 to 5.5009
mid_offset                   missed on the schematic: 95.8124 mV (at most 20) at fast_wcs; 4 values from 6.7711 to 95.812, 3 outside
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
