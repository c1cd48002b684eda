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

The tables come from one ``make crossings`` run on revision a03dd03, with the schematic
netlists and estimated wire loads, two runs at a time beside a whole CI run. It took 15 min of wall time. A
solver stop is an ngspice "timestep too small", and its run gives no figures.

The ladder is monotonic with a DNL of at most 0.07 LSB at every crossing. The level shifter's
output stays below 0.5 uV while vddd is absent, with its latch started in the state that drives
the output high. Every follower loop keeps at least 62 degrees, and the bias starts within
0.04 us.

The following fail at the crossings and are listed in ``signoff/pending``:

- At ``hot_low`` (ff, 85 C, 3.0 V) and ``slow_bcs`` (ss, −40 C, bcs passives) the swing at
  code 0 runs away to 986 and 846 mV. The threshold code is higher there, and the excess gain
  at code 0 passes the compressor's largest conductance, which it reaches near 0.5 V.
- ``mid`` ripples 10.7 to 113 mV at code 0 against 2 mV, and sits up to 96 mV off half of vdd.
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
vhigh                 0.29426     0.96007     0.77747     0.37446
vlow                  -0.30034    -1.0124     -0.91377    -0.39017
trun                  1.0648e-05  1.0851e-05  1.068e-05   1.0832e-05
tup                   1.2855e-05  1.5198e-05  1.455e-05   1.3705e-05
tdown                 1.27e-05    1.5058e-05  1.4119e-05  1.3235e-05
isup                  -0.0017723  -0.003141   -0.0022583  -0.0023914
mid_pp                0.01065     0.11292     0.067732    0.014372
cycle_start           4.5219e-05  4.517e-05   4.5162e-05  4.5135e-05
cycle_stop            4.9896e-05  4.9834e-05  4.9748e-05  4.9907e-05
mid_dc                0.0062696   0.039173    0.082736    -0.096289
x_dc_a                -0.011384   -0.0043734  0.0095399   -0.0091045
x_dc_b                -0.011407   0.012807    0.056177    -0.0090687
x_dc_c                -0.011489   0.0031264   0.067246    -0.0092031
t90_us                2.6995      5.0576      4.1192      3.2354
amp_init_mv           297.3       986.23      845.62      382.32
idd_ma                1.7723      3.141       2.2583      2.3914
mid_ripple_mv         10.65       112.92      67.732      14.372
mid_offset_mv         6.2696      39.173      82.736      96.289
mid_offset_signed_mv  6.2696      39.173      82.736      -96.289
x_offset_a_mv         -11.384     -4.3734     9.5399      -9.1045
x_offset_b_mv         -11.407     12.807      56.177      -9.0687
x_offset_c_mv         -11.489     3.1264      67.246      -9.2031
====================  ==========  ==========  ==========  ==========

stab
~~~~

=====================  =========  =======  ========  ========
figure                 cold_high  hot_low  slow_bcs  fast_wcs
=====================  =========  =======  ========  ========
run                    ok         ok       ok        ok
code_0_mid_offset_mv   9.1916     57.599   103.61    -93.56
code_31_mid_offset_mv  9.2624     57.719   103.73    -93.51
fu_a_code0_mhz         19.965     25.013   25.343    19.741
pm_a_code0_deg         62.49      62.963   62.647    62.569
fu_a_code31_mhz        21.849     28.189   28.44     21.616
pm_a_code31_deg        62.101     62.999   62.551    62.283
pm_a_deg               62.101     62.963   62.551    62.283
fu_b_code0_mhz         27.043     34.119   34.597    26.607
pm_b_code0_deg         65.004     63.757   63.34     65.081
fu_b_code31_mhz        26.933     33.974   34.449    26.497
pm_b_code31_deg        64.949     63.611   63.183    65.034
pm_b_deg               64.949     63.611   63.183    65.034
fu_c_code0_mhz         37.8       46.683   47.49     37.128
pm_c_code0_deg         74.264     74.627   74.561    74.156
fu_c_code31_mhz        37.789     46.608   47.441    37.102
pm_c_code31_deg        74.052     74.368   74.275    73.969
pm_c_deg               74.052     74.368   74.275    73.969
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
idd_ua                455.288      842.51       598.892      622.813
idd_soft_ua           723.097      1345.23      956.78       987.67
vos_mv                -11.5138     -30.2536     -35.7244     1.082
vos_soft_mv           -11.5121     -30.2432     -35.7121     1.07982
gyx_4m                0.99978      1.0113       1.0075       0.99946
phyx_4m               174.42       175.51       175.64       174.34
gxz_4m                0.98901      0.9637       0.97208      0.98887
phxz_4m               -178.95      -179.15      -179.19      -178.9
gxz_soft_4m           0.92759      0.88627      0.90368      0.92566
phxz_soft_4m          179.83       180.25       180.12       179.91
phyx_soft_4m          172.01       173.67       173.87       171.88
a1                    1.2036e-10   1.478e-10    1.4844e-10   1.2248e-10
a2                    -2.1369e-11  -1.8364e-11  -1.984e-11   -2.0357e-11
a3                    -1.4176e-10  -1.7265e-10  -1.7541e-10  -1.3919e-10
a4                    2.1047e-11   2.0236e-11   2.0081e-11   2.0886e-11
a5                    1.363e-10    1.6015e-10   1.6386e-10   1.3375e-10
a6                    -1.1527e-11  -1.0965e-11  -1.0999e-11  -1.1362e-11
a7                    -1.3757e-10  -1.6566e-10  -1.6823e-10  -1.3498e-10
a8                    1.4204e-11   1.3864e-11   1.3727e-11   1.411e-11
b1                    2.1061e-10   2.6263e-10   2.5804e-10   2.15e-10
b2                    -4.8001e-11  -4.3569e-11  -4.8561e-11  -4.5166e-11
b3                    -2.817e-10   -3.4227e-10  -3.4728e-10  -2.7676e-10
b4                    4.3374e-11   4.1809e-11   4.2097e-11   4.247e-11
comp_plain_pct        1.09411      3.43653      2.70206      1.09944
comp_soft_pct         14.7049      14.3234      15.179       11.7843
comp_soft_2x_pct      24.2118      22.7943      24.9413      21.5371
gain_yx               0.99789      1.00014      0.998755     0.997553
gain_yx_err_pct       1.13796      6.87662      15.4854      0.441234
gain_xz               0.988699     0.964098     0.972199     0.988484
gain_xz_err_pct       1.2187       1.29593      2.33064      0.391558
soft_gain_yx          0.997757     0.999817     0.998552     0.99739
soft_gain_yx_err_pct  1.14182      6.43448      14.7397      0.458276
rx_ohm                5.10501      4.49981      4.17533      5.7462
soft_rx_ohm           4.88039      4.32882      3.98425      5.49944
====================  ===========  ===========  ===========  ===========

Rows at the crossings
~~~~~~~~~~~~~~~~~~~~~

===========================  ==================================================================================================================
row                          verdict
===========================  ==================================================================================================================
supply_current               missed on the schematic: 3.14101 mA (at most 2.5) at hot_low; 4 values from 1.7723 to 3.141, 1 outside
startup                      met on the schematic: 5.0576 us (at most 15) at hot_low; 4 values from 2.6995 to 5.0576
phase_margin_a               met on the schematic: 62.1011 deg (at least 55) at cold_high; 4 values from 62.101 to 62.963
phase_margin_b               met on the schematic: 63.1833 deg (at least 55) at slow_bcs; 4 values from 63.183 to 65.034
phase_margin_c               met on the schematic: 73.9689 deg (at least 55) at fast_wcs; 4 values from 73.969 to 74.368
bias_startup                 met on the schematic: 0.038523 us (at most 5) at fast_wcs; 4 values from 0.024911 to 0.038523
startup_stretch              met on the schematic: 5.0576 us (at most 8) at hot_low; 4 values from 2.6995 to 5.0576
peakdet_threshold            not measured: 2 of 4 runs gave no value:
r4dac_monotonic              met on the schematic: 1 (at least 1) at cold_high; 4 values from 1 to 1
r4dac_dnl                    met on the schematic: 0.0692382 LSB (at most 0.5) at slow_bcs; 4 values from 0.009338 to 0.069238
mid_ripple                   missed on the schematic: 112.922 mV (at most 2) at hot_low; 4 values from 10.65 to 112.92, 4 outside
bias_good_supply             met on the schematic: 2.851542 V (at least 2.4, at most 2.9) at hot_low; 7 values from 2.646 to 2.8515
level_shift_off              met on the schematic: 4.82473e-07 V (at most 0.3) at hot_low; 4 values from 1.7791e-09 to 4.8247e-07
conveyor_gain_yx             missed on the schematic: 1.00014 (at least 0.99, at most 1) at hot_low; 4 values from 0.99755 to 1.0001, 1 outside
conveyor_gain_yx_swing       missed on the schematic: 15.4854 % (at most 1) at slow_bcs; 4 values from 0.44123 to 15.485, 3 outside
conveyor_gain_xz             missed on the schematic: 0.964098 (at least 0.99, at most 1) at hot_low; 4 values from 0.9641 to 0.9887, 4 outside
conveyor_gain_xz_swing       missed on the schematic: 2.33064 % (at most 1) at slow_bcs; 4 values from 0.39156 to 2.3306, 3 outside
conveyor_soft_gain_yx        met on the schematic: 0.999817 (at least 0.99, at most 1) at hot_low; 4 values from 0.99739 to 0.99982
conveyor_soft_gain_yx_swing  missed on the schematic: 14.7397 % (at most 1) at slow_bcs; 4 values from 0.45828 to 14.74, 3 outside
conveyor_rx                  met on the schematic: 5.7462 Ohm (at most 20) at fast_wcs; 4 values from 4.1753 to 5.7462
conveyor_soft_rx             met on the schematic: 5.49944 Ohm (at most 20) at fast_wcs; 4 values from 3.9842 to 5.4994
mid_offset                   missed on the schematic: 96.2889 mV (at most 20) at fast_wcs; 4 values from 6.2696 to 96.289, 3 outside
===========================  ==================================================================================================================


Supply order
------------

``benches/supply_order.sp`` runs the whole circuit with the calibration logic in d_cosim. vddd
rises over 5 us first, vdd stays at 0 V until 20 us and then ramps to its corner value over
1 ms. en rises at 520 us, at half of vdd, the clock starts at 1030 us and reset is released at
1040 us, and the run ends at 1070 us. One step limit of 20 ns holds for the whole run, because
ngspice takes one for the analysis. It lets the quiet part of the ramp pass quickly, and the
error control takes shorter steps once the oscillator runs.

The run at tt took 675 s of wall time (670 s of CPU). Its figures are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Meaning
   * - ``bgood_vdd_v``
     - 2.54 V
     - vdd at which bias-good rises at the logic, 270 us after en
   * - ``run_vdd_v``
     - 2.54 V
     - vdd at which the clamps are released
   * - ``en_hv_early_v``, ``clk_hv_early_v``, ``code_hv_max_v``
     - 0.25, 0.26, 0.19 V
     - largest lvlup outputs before their inputs rise, reached near 155 us with vdd at 0.44 V,
       where no device of the shifter is above threshold
   * - ``en_hv_awake_v``, ``clk_hv_awake_v``
     - 0.3 uV, 7.4 uV
     - the same once vdd is above 1 V (from 330 us)
   * - ``clamp_v2_mv``, ``clamp_v1_mv``
     - 0.0003, 17.6 mV
     - largest offset of v2 from ``mid`` and of v1 from ``tap`` before en
   * - ``clamp_en_v2_mv``, ``clamp_en_v1_mv``
     - 540, 881 mV
     - the same from en until the clamps are released
   * - ``osc_after_run_us``, ``osc_after_en_us``
     - 0.42, 270 us
     - v2 leaves ``mid`` by 50 mV after the release and after en
   * - ``amp_end_mv``
     - 492 mV
     - swing at code 0 at the end of the run

The lvlup outputs stay low, bias-good rises inside its own row's window of 2.4 to 2.9 V, and the
oscillator starts only after en and the release. The clamps do not hold between en and
bias-good. Once en starts the bias at vdd near 1.7 V, the conveyors drive v1 and v2 up to
0.88 V away from ``mid`` against the clamp switches, whose gates are at a partial vdd. The
oscillator therefore starts from an overload of that size rather than from the 50 mV kick of
the clamp, although it still settles at code 0. No other corner of this run has been made.
