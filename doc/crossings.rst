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
``stab``, ``startup`` and ``cal`` benches at the four crossings, without mismatch samples, at
most two runs at a time, and writes the table below to ``build/crossings/table.rst``.
``make supply_order`` runs the supply-order deck of the section below at one corner
(``CORNER=tt`` by default).

Results
-------

The tables come from two ``signoff sim`` runs of ``crossings/crossings.toml`` on the circuit of
revision 21fbdbe (the drawn conveyors, extracted with each transistor's fingers merged, and the
schematics of the other cells), beside other simulations: ``cal`` at the four crossings, and
the other seven benches as ``make crossings`` runs them (``CROSSING_JOBS=3``). A solver stop is
an ngspice "timestep too small", and its run gives no figures. There was none.

The calibration ends with done at 178 us at every crossing:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Amplitude
     - Frequency error
     - THD
     - Quadrature error
   * - ``cold_high``
     - 6
     - 198.0 mV
     - −2.68 %
     - −49.2 dBc
     - −0.91 deg
   * - ``hot_low``
     - 11
     - 207.6 mV
     - −6.34 %
     - −55.4 dBc
     - −1.87 deg
   * - ``slow_bcs``
     - 9
     - 201.3 mV
     - −6.51 %
     - −51.5 dBc
     - −1.64 deg
   * - ``fast_wcs``
     - 8
     - 209.5 mV
     - −2.36 %
     - −52.7 dBc
     - −1.15 deg

The same run also calibrated four mismatch seeds at ``cold_high``, because the ``cal`` rows
with samples take them at the first corner given. They ended at codes 7, 3, 5 and 0 with
167.8, 224.5, 221.3 and 247.7 mV, frequency errors of −2.1 to −3.6 %, THD of −45.7 to
−49.0 dBc and quadrature errors of 0.22 to 1.21 deg. The seed at 167.8 mV is below the
amplitude row's 180 mV, and the seed at code 0 has no margin left, which is the spread of the
detector's error and of the threshold over the seeds (``detector_error_seeds``,
``calibrated_margin``).

The ladder is monotonic with a DNL of at most 0.07 LSB at every crossing. The level shifter's
output stays below 0.5 uV while vddd is absent. Every follower loop keeps at least 61 degrees,
the bias starts within 0.04 us, and ``peakdet`` reads its threshold within 4.3 mV at every
crossing, where the former detector stopped at two of them.

The following fail at the crossings and are listed in ``signoff/pending``:

- The frequency after calibration is 6.34 % and 6.51 % below w0 at ``hot_low`` and
  ``slow_bcs`` against 6 %. Both have the low passives at 3.0 V, where w0 is about 4.9 MHz and
  the conveyors run on the least bias current for that speed. The error is −2.4 to −4.2 % at
  the other crossings and the sign-off corners.
- At ``hot_low`` and ``slow_bcs`` the swing at code 0 reaches 942 and 784 mV, against the 460 mV
  of the architecture. The calibration still converges there, because every code above the
  threshold decays from that state.
- ``mid`` ripples 14 to 110 mV at code 0 against 2 mV, and sits up to 97 mV off half of vdd.
- The conveyor's Y→X gain over ±0.45 V and its X→Z gain at ``mid`` miss their budgets at some
  crossings, as at the sign-off corners, and the supply current at ``hot_low`` is 3.3 mA with
  the large code-0 swing.

startup
~~~~~~~

====================  ==========  ==========  ==========  ==========
figure                cold_high   hot_low     slow_bcs    fast_wcs
====================  ==========  ==========  ==========  ==========
run                   ok          ok          ok          ok
vhigh                 0.28852     0.92146     0.72539     0.36318
vlow                  -0.29338    -0.96209    -0.84333    -0.37644
trun                  1.0648e-05  1.0851e-05  1.068e-05   1.0832e-05
tup                   1.2859e-05  1.4117e-05  1.3453e-05  1.3403e-05
tdown                 1.2704e-05  1.3968e-05  1.3292e-05  1.3238e-05
isup                  -0.0018551  -0.0032982  -0.002368   -0.002505
mid_pp                0.013687    0.11036     0.072291    0.017552
cycle_start           4.5041e-05  4.5166e-05  4.5228e-05  4.5266e-05
cycle_stop            4.9737e-05  4.986e-05   4.9775e-05  4.9738e-05
mid_dc                0.0094076   0.046863    0.092384    -0.097026
x_dc_a                -0.011037   0.0022134   0.028579    -0.0089867
x_dc_b                -0.011058   0.019811    0.060202    -0.0089694
x_dc_c                -0.011143   0.010913    0.092099    -0.0091025
t90_us                2.704       3.968       3.2919      3.2381
amp_init_mv           290.95      941.77      784.36      369.81
idd_ma                1.8551      3.2982      2.3679      2.505
mid_ripple_mv         13.687      110.36      72.291      17.552
mid_offset_mv         9.4076      46.863      92.385      97.026
mid_offset_signed_mv  9.4076      46.863      92.385      -97.026
x_offset_a_mv         -11.037     2.2134      28.579      -8.9867
x_offset_b_mv         -11.058     19.811      60.202      -8.9694
x_offset_c_mv         -11.143     10.913      92.099      -9.1025
====================  ==========  ==========  ==========  ==========

stab
~~~~

=====================  =========  =======  ========  ========
figure                 cold_high  hot_low  slow_bcs  fast_wcs
=====================  =========  =======  ========  ========
run                    ok         ok       ok        ok
code_0_mid_offset_mv   11.075     62.04    109.85    -95.901
code_31_mid_offset_mv  11.142     62.142   109.95    -95.851
fu_a_code0_mhz         17.532     21.687   21.79     17.435
pm_a_code0_deg         61.943     62.219   61.779    62.173
fu_a_code31_mhz        19.284     24.619   24.662    19.179
pm_a_code31_deg        62.153     63.044   62.489    62.474
pm_a_deg               61.943     62.219   61.779    62.173
fu_b_code0_mhz         23.899     30.004   30.248    23.598
pm_b_code0_deg         63.722     62.824   62.187    63.985
fu_b_code31_mhz        23.778     29.835   30.08     23.477
pm_b_code31_deg        63.508     62.504   61.847    63.783
pm_b_deg               63.508     62.504   61.847    63.783
fu_c_code0_mhz         30.338     37.513   37.889    29.922
pm_c_code0_deg         67.665     68.458   68.023    67.867
fu_c_code31_mhz        30.405     37.552   37.955    29.972
pm_c_code31_deg        67.264     67.925   67.477    67.482
pm_c_deg               67.264     67.925   67.477    67.482
=====================  =========  =======  ========  ========

bias
~~~~

===========  ======================  ======================  ======================  ======================
figure       cold_high               hot_low                 slow_bcs                fast_wcs
===========  ======================  ======================  ======================  ======================
run          ok                      ok                      ok                      ok
ib_final     1.4705e-05              2.7656e-05              1.9721e-05              2.0016e-05
idd_off      2.1322e-10              6.8636e-10              2.0327e-10              8.7516e-10
idd_on       6.0816e-05              0.000109                7.8091e-05              7.956e-05
t_set        5.0369e-06              5.0305e-06              5.0357e-06              5.0408e-06
t_good       5.6457e-06              5.85e-06                5.6775e-06              5.8306e-06
t_good2      1.4733e-05              1.9077e-05              1.8398e-05              1.4867e-05
bgood_vdd_v  2.6512..2.6512          2.8603..2.8603          2.7588..2.7588          2.6752..2.6752
bgood_at_2v  1.3555e-06..1.3555e-06  1.7506e-06..1.7506e-06  1.1295e-06..1.1296e-06  2.0913e-06..2.0913e-06
start_us     0.03688                 0.030488                0.035697                0.040785
bgood_us     0.64573                 0.84998                 0.67751                 0.83056
ib_ua        14.705                  27.656                  19.721                  20.016
ibias_ua     60.816                  109                     78.091                  79.56
ioff_ua      0.00021322              0.00068636              0.00020327              0.00087516
===========  ======================  ======================  ======================  ======================

peakdet
~~~~~~~

==================  ======================  ======================  ======================  ======================
figure              cold_high               hot_low                 slow_bcs                fast_wcs
==================  ======================  ======================  ======================  ======================
run                 ok                      ok                      ok                      ok
tup                 3.7258e-05..3.9258e-05  4.1262e-05..4.4261e-05  3.9259e-05..4.1259e-05  4.026e-05..4.226e-05
tclk                3.7253e-05..3.9252e-05  4.1252e-05..4.4252e-05  3.9252e-05..4.1252e-05  4.0253e-05..4.2253e-05
pk_v                1.0267..1.0267          0.93085..0.93085        0.778..0.778            1.1815
rep_v               0.89738..0.89738        0.80423..0.80423        0.64877..0.64877        1.054..1.054
iavg                -2.6744e-06             -2.5559e-06             -1.9809e-06             -3.3882e-06
thr_mv              200.25                  204.25                  202.25                  203.25
decide_ns           5.94                    9                       6.71                    7.86
idd_ua              2.6744                  2.5559                  1.9809                  3.3882
thr_err_mv          0.253                   4.252                   2.252                   3.252
thr_err_v2_high_mv  -0.747                  3.252                   1.253                   2.252
thr_err_v2_low_mv   1.253                   6.252                   3.252                   4.252
offset_shift_mv     1                       2                       1                       1
==================  ======================  ======================  ======================  ======================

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
m_ur          6.3845e-10   4.6329e-10   6.344e-10    4.3682e-10
m_uf          2.2372e-09   2.7254e-09   2.5399e-09   2.3179e-09
m_dr          3.9294e-10   3.5416e-10   4.4402e-10   3.0834e-10
m_df          3.9629e-09   2.6828e-09   3.6877e-09   2.8674e-09
m_off         1.7063e-09   4.8018e-07   8.25e-09     1.626e-07
m_vg          0.015711     0.0072848    0.01085      0.010435
m_ih          -1.0686e-06  -5.5663e-07  -7.0872e-07  -8.2167e-07
m_il          -1.0613e-06  -5.4521e-07  -7.014e-07   -8.0863e-07
up_rise_ns    0.63845      0.46329      0.6344       0.43682
up_fall_ns    2.2372       2.7254       2.5399       2.3179
dn_rise_ns    0.39294      0.35416      0.44402      0.30834
dn_fall_ns    3.9629       2.6829       3.6877       2.8674
off_max_v     1.7063e-09   4.8018e-07   8.25e-09     1.626e-07
detect_max_v  0.015711     0.0072848    0.010849     0.010435
idd_hi_ua     1.0686       0.55663      0.70872      0.82167
idd_lo_ua     1.0613       0.54521      0.7014       0.80863
============  ===========  ===========  ===========  ===========

conveyor
~~~~~~~~

====================  ===========  ===========  ===========  ===========
figure                cold_high    hot_low      slow_bcs     fast_wcs
====================  ===========  ===========  ===========  ===========
run                   ok           ok           ok           ok
idd_ua                453.414      840.221      597.288      620.533
idd_soft_ua           809.016      1508.65      1073.19      1105.22
vos_mv                -11.4605     -30.0721     -35.6773     1.1721
vos_soft_mv           -11.4587     -30.0611     -35.6642     1.16971
gyx_4m                0.99938      1.0107       1.0073       0.99899
phyx_4m               173.84       174.97       175.11       173.77
gxz_4m                0.98918      0.96396      0.97225      0.98906
phxz_4m               -178.67      -178.92      -178.95      -178.62
gxz_soft_4m           0.94937      0.91217      0.92743      0.94824
phxz_soft_4m          -179.39      -179.11      -179.29      -179.35
phyx_soft_4m          171.13       172.88       173.09       170.99
a1                    1.2244e-10   1.5154e-10   1.519e-10    1.2474e-10
a2                    -2.2705e-11  -1.9659e-11  -2.149e-11   -2.1622e-11
a3                    -1.4123e-10  -1.7222e-10  -1.7499e-10  -1.3868e-10
a4                    2.3395e-11   2.2645e-11   2.2576e-11   2.3197e-11
a5                    1.3618e-10   1.6008e-10   1.6379e-10   1.3363e-10
a6                    -1.2489e-11  -1.1932e-11  -1.2013e-11  -1.2287e-11
a7                    -1.3734e-10  -1.6547e-10  -1.6806e-10  -1.3476e-10
a8                    1.5858e-11   1.5569e-11   1.5489e-11   1.5708e-11
b1                    2.0855e-10   2.6803e-10   2.6099e-10   2.1714e-10
b2                    -5.258e-11   -4.7899e-11  -5.4256e-11  -4.9e-11
b3                    -2.8028e-10  -3.4119e-10  -3.4605e-10  -2.7561e-10
b4                    4.831e-11    4.6954e-11   4.7486e-11   4.7256e-11
comp_plain_pct        1.08402      3.41835      2.68753      1.08835
comp_soft_pct         13.0115      12.0243      13.0516      9.96538
comp_soft_2x_pct      24.3775      20.9429      23.6831      20.3943
gain_yx               0.997952     1.00059      0.99901      0.997621
gain_yx_err_pct       1.11611      7.55855      16.5203      0.426857
gain_xz               0.98877      0.964583     0.972462     0.988566
gain_xz_err_pct       1.23618      1.29696      2.33546      0.395469
soft_gain_yx          0.997817     1.00026      0.998796     0.997455
soft_gain_yx_err_pct  1.1208       7.07183      15.6881      0.44494
rx_ohm                5.1177       4.5167       4.18436      5.75794
soft_rx_ohm           4.89262      4.34456      3.99318      5.50828
====================  ===========  ===========  ===========  ===========

Rows at the crossings
~~~~~~~~~~~~~~~~~~~~~

===========================  ====================================================================================================================
row                          verdict
===========================  ====================================================================================================================
supply_current               missed on the schematic: 3.29819 mA (at most 2.5) at hot_low; 4 values from 1.8551 to 3.2982, 2 outside
startup                      met on the schematic: 3.96804 us (at most 15) at hot_low; 4 values from 2.704 to 3.968
phase_margin_a               met on the schematic: 61.7789 deg (at least 55) at slow_bcs; 4 values from 61.779 to 62.219
phase_margin_b               met on the schematic: 61.8467 deg (at least 55) at slow_bcs; 4 values from 61.847 to 63.783
phase_margin_c               met on the schematic: 67.2642 deg (at least 55) at cold_high; 4 values from 67.264 to 67.925
bias_startup                 met on the schematic: 0.040785 us (at most 5) at fast_wcs; 4 values from 0.030488 to 0.040785
startup_stretch              met on the schematic: 3.96804 us (at most 8) at hot_low; 4 values from 2.704 to 3.968
peakdet_threshold            met on the schematic: 4.252 mV (at least -10, at most 10) at hot_low; 4 values from 0.253 to 4.252
r4dac_monotonic              met on the schematic: 1 (at least 1) at cold_high; 4 values from 1 to 1
r4dac_dnl                    met on the schematic: 0.0692382 LSB (at most 0.5) at slow_bcs; 4 values from 0.009338 to 0.069238
mid_ripple                   missed on the schematic: 110.355 mV (at most 2) at hot_low; 4 values from 13.687 to 110.36, 4 outside
bias_good_supply             met on the schematic: 2.86029 V (at least 2.4, at most 2.9) at hot_low; 8 values from 2.6512 to 2.8603
level_shift_off              met on the schematic: 4.80185e-07 V (at most 0.3) at hot_low; 4 values from 1.7063e-09 to 4.8018e-07
conveyor_gain_yx             missed on the schematic: 1.00059 (at least 0.99, at most 1) at hot_low; 4 values from 0.99762 to 1.0006, 1 outside
conveyor_gain_yx_swing       missed on the schematic: 16.5203 % (at most 1) at slow_bcs; 4 values from 0.42686 to 16.52, 3 outside
conveyor_gain_xz             missed on the schematic: 0.964583 (at least 0.99, at most 1) at hot_low; 4 values from 0.96458 to 0.98877, 4 outside
conveyor_gain_xz_swing       missed on the schematic: 2.33546 % (at most 1) at slow_bcs; 4 values from 0.39547 to 2.3355, 3 outside
conveyor_soft_gain_yx        missed on the schematic: 1.00026 (at least 0.99, at most 1) at hot_low; 4 values from 0.99745 to 1.0003, 1 outside
conveyor_soft_gain_yx_swing  missed on the schematic: 15.6881 % (at most 1) at slow_bcs; 4 values from 0.44494 to 15.688, 3 outside
conveyor_rx                  met on the schematic: 5.75794 Ohm (at most 20) at fast_wcs; 4 values from 4.1844 to 5.7579
conveyor_soft_rx             met on the schematic: 5.50828 Ohm (at most 20) at fast_wcs; 4 values from 3.9932 to 5.5083
mid_offset                   missed on the schematic: 97.0256 mV (at most 20) at fast_wcs; 4 values from 9.4076 to 97.026, 3 outside
peakdet_offset_shift         met on the schematic: 2 mV (at most 5) at hot_low; 4 values from 1 to 2
===========================  ====================================================================================================================

Supply order
------------

``benches/supply_order.sp`` runs the whole circuit with the calibration logic in d_cosim. vddd
rises over 5 us first, vdd stays at 0 V until 20 us and then ramps to its corner value over
1 ms. en rises at 520 us, at half of vdd, the clock starts at 1030 us and reset is released at
1040 us, and the run ends at 1070 us. One step limit of 20 ns holds for the whole run, because
ngspice takes one for the analysis. It lets the quiet part of the ramp pass quickly, and the
error control takes shorter steps once the oscillator runs.

The run at tt on revision 21fbdbe (the drawn conveyors before their nulling-resistor
compensation, the detector before its larger followers, beside other simulations) took
41.6 min of wall time. It calibrates as the ``cal`` run at tt does, at code 9 with 201.9 mV,
done 178 us after reset release. Its figures are:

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
     - 0.3 uV, 4.5 uV
     - the same once vdd is above 1 V (from 330 us)
   * - ``clamp_v2_mv``, ``clamp_v1_mv``
     - 0.02, 15.1 mV
     - largest offset of v2 from ``mid`` and of v1 from ``tap`` before en
   * - ``clamp_en_v2_mv``, ``clamp_en_v1_mv``
     - 346, 328 mV
     - the same from en until the clamps are released
   * - ``osc_after_run_us``
     - 0.68 us
     - v2 leaves ``mid`` by 50 mV after the release
   * - ``code_end``, ``amp_end_mv``
     - 9, 201.9 mV
     - calibrated code and swing at the end of the run, 200 us after reset release
   * - ``done_after_rst_us``
     - 178 us
     - done after reset release

The clamps still let v1 and v2 move by about 0.35 V between en and their release, while the
conveyors' currents come up (``clamp_kick`` in ``signoff/pending``), but the circuit no longer
falls into a second state, and the swing that grows at code 0 during the rest of the ramp
decays at the trial codes, so the search ends where it does from the short ramp of ``cal``.

Two more runs were made. At tt on revision a847d66, with the compensated conveyors and the
larger detector followers, the run took 20.7 min and again calibrates as ``cal`` does, at
code 8 with 213.8 mV, done 178 us after reset release, with the clamps letting v1 and v2 move
by 406 and 452 mV between en and their release. At slow on revision 21fbdbe the run took
62.8 min and ended at code 0 with no swing left at the end, although the oscillator had
started 0.77 us after the release at vdd = 2.45 V; its waveforms were not written, so the
mechanism is not known. The same run at slow on revision a847d66 did not finish within the
80 min that ``signoff sim`` allows it, beside a CI run, and gave no figures. Both are listed
under ``supply_order_start`` in ``signoff/pending``.

