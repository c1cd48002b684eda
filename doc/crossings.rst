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

The tables come from one ``make crossings`` run on revision f58de52, with the schematic
netlists and estimated wire loads, using one core (``CROSSING_JOBS=1``) beside another run. It
took 21 min of wall time. The conveyors (``iccii``, ``iccii_soft``), the bias cell and the lead
network of the oscillator were being redesigned at the time, so the ``conveyor``, ``stab``,
``startup`` and ``peakdet`` figures are those of the first-cut conveyor. A solver stop is an
ngspice "timestep too small", and its run gives no figures.

The ladder is monotonic with a DNL of at most 0.07 LSB at every crossing, and its centre
(codes 15 and 16) stays within −2.0 and +0.5 LSB of R2 (``centre_lsb``; −1.0 LSB at tt is the
design value, because the conveyor's X resistance of about 15 Ohm adds to R4). The level
shifter's output stays below 0.5 uV while vddd is absent, with its latch started in the state
that drives the output high, and it switches at 1.08 V against 3.6 V at ss, −40 C.

The following still fail at the crossings:

- ``peakdet`` stops on "timestep too small" at ``hot_low`` and ``slow_bcs`` (node ``mid``), and
  reads a threshold error of −10.7 mV at ``fast_wcs``, past the ±10 mV of its row.
- ``mid`` ripples 8.0 to 67.7 mV at code 0 (``startup.mid_ripple_mv``) against 2 mV.
- The code-0 swing is 834 mV at ``hot_low`` and 569 mV at ``slow_bcs``, past the 460 mV that
  the architecture allows.
- The constant-gm bias gives 14.7 to 27.7 uA for a nominal 20 uA.

startup
~~~~~~~

=============  ==========  ==========  ==========  ==========
figure         cold_high   hot_low     slow_bcs    fast_wcs
=============  ==========  ==========  ==========  ==========
run            ok          ok          ok          ok
vhigh          0.32205     0.84067     0.5535      0.48387
vlow           -0.33002    -0.82627    -0.58381    -0.50386
tup            1.3842e-05  1.2072e-05  1.2396e-05  1.4283e-05
tdown          1.3687e-05  1.1943e-05  1.2268e-05  1.3809e-05
isup           -0.0011269  -0.002003   -0.001445   -0.001508
mid_pp         0.0079692   0.067746    0.031969    0.012605
t90_us         3.6871      1.9426      2.2679      3.8088
amp_init_mv    326.04      833.47      568.66      493.87
idd_ma         1.1269      2.003       1.4449      1.508
mid_ripple_mv  7.9692      67.746      31.97       12.605
=============  ==========  ==========  ==========  ==========

stab
~~~~

========  ==========  ==========  ==========  ==========
figure    cold_high   hot_low     slow_bcs    fast_wcs
========  ==========  ==========  ==========  ==========
run       ok          ok          ok          ok
fu_a      3.0194e+07  1.9128e+07  2.7574e+07  2.2299e+07
pha_u     421.93      424.7       424.84      424.34
pm_a_deg  61.929      64.697      64.841      64.345
fu_b      2.8981e+07  2.3202e+07  2.9468e+07  2.2677e+07
phb_u     69.929      426.67      67.077      68.335
pm_b_deg  69.929      66.672      67.077      68.335
fu_c      3.486e+07   2.7513e+07  3.5374e+07  2.7367e+07
phc_u     70.755      432.56      71.168      71.348
pm_c_deg  70.755      72.558      71.168      71.348
========  ==========  ==========  ==========  ==========

bias
~~~~

===========  ======================  ======================  ======================  ======================
figure       cold_high               hot_low                 slow_bcs                fast_wcs
===========  ======================  ======================  ======================  ======================
run          ok                      ok                      ok                      ok
ib_final     1.473e-05               2.7696e-05              1.9744e-05              2.0048e-05
idd_off      2.1305e-10              6.863e-10               2.0327e-10              8.7528e-10
idd_on       6.0816e-05              0.000109                7.8091e-05              7.956e-05
t_set        5.0355e-06              5.0249e-06              5.0336e-06              5.0387e-06
t_good       5.152e-06               5.2069e-06              5.1697e-06              5.1965e-06
t_good2      1.3889e-05              1.8291e-05              1.7753e-05              1.3812e-05
bgood_vdd_v  2.4995..2.4995          2.7426..2.7426          2.6623..2.6623          2.4853..2.4853
bgood_at_2v  1.3555e-06..1.3555e-06  1.7505e-06..1.7505e-06  1.1295e-06..1.1295e-06  2.0913e-06..2.0913e-06
start_us     0.035505                0.024922                0.033562                0.038679
bgood_us     0.152                   0.2069                  0.16973                 0.19653
ib_ua        14.73                   27.696                  19.744                  20.048
ibias_ua     60.816                  109                     78.091                  79.56
ioff_ua      0.00021305              0.0006863               0.00020327              0.00087528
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

================  ===========  ===========  ===========  ===========
figure            cold_high    hot_low      slow_bcs     fast_wcs
================  ===========  ===========  ===========  ===========
run               ok           ok           ok           ok
idd_ua            438.34       423.14       418.49       437.61
idd_soft_ua       593.79       573.5        568.3        592.36
vos_mv            -10.547      -21.884      -24.566      -4.3353
vos_soft_mv       -10.547      -21.884      -24.566      -4.3353
gain_yx           -0.99815     -0.99857     -0.99926     -0.99714
gain_xz           -0.98789     -0.98072     -0.97476     -0.98905
x_m55             2.2659       1.9524       1.9038       2.3193
x_p55             1.0248       0.88389      0.89407      1.2161
gyx_4m            0.99554      0.99299      0.99663      0.99204
phyx_4m           174.86       173.1        174.72       173.3
gxz_4m            0.98801      0.98087      0.97482      0.98924
phxz_4m           -179.34      -179.52      -179.53      -179.31
gxz_soft_4m       1.1243       0.88931      0.9515       1.034
phxz_soft_4m      -179.34      179.15       179.78       -179.69
phyx_soft_4m      174.71       172.89       174.57       173.1
a1                1.4501e-10   1.3886e-10   1.4946e-10   1.326e-10
a2                -1.2996e-11  -2.0956e-11  -1.6528e-11  -1.645e-11
a3                -1.3753e-10  -1.6345e-10  -1.6767e-10  -1.3407e-10
a4                1.3225e-11   2.1087e-11   1.6744e-11   1.6667e-11
a5                1.3604e-10   1.6052e-10   1.6354e-10   1.3285e-10
a6                -1.135e-11   -1.9037e-11  -1.4824e-11  -1.4649e-11
a7                -1.3756e-10  -1.6352e-10  -1.677e-10   -1.3412e-10
a8                1.3083e-11   2.0786e-11   1.6584e-11   1.6423e-11
b1                2.3789e-10   2.425e-10    2.4913e-10   2.2948e-10
b2                -2.999e-11   -4.7492e-11  -4.144e-11   -3.5879e-11
b3                -2.7407e-10  -3.2593e-10  -3.3651e-10  -2.668e-10
b4                3.0698e-11   4.807e-11    4.2427e-11   3.649e-11
comp_soft_2x_pct  13.057       24.994       25.54        13.745
comp_plain_pct    1.2097       1.9372       2.5602       1.0838
comp_soft_pct     -5.3689      14.789       10.758       1.1043
================  ===========  ===========  ===========  ===========

Rows at the crossings
~~~~~~~~~~~~~~~~~~~~~

=================  ========================================================================================================
row                verdict
=================  ========================================================================================================
supply_current     met on the schematic: 2.003 mA (at most 2.5) at hot_low; 4 values from 1.1269 to 2.003
startup            met on the schematic: 3.8088 us (at most 15) at fast_wcs; 4 values from 1.9426 to 3.8088
phase_margin_a     met on the schematic: 61.9295 deg (at least 55) at cold_high; 4 values from 61.929 to 64.841
phase_margin_b     met on the schematic: 66.6716 deg (at least 55) at hot_low; 4 values from 66.672 to 69.929
phase_margin_c     met on the schematic: 70.7555 deg (at least 55) at cold_high; 4 values from 70.755 to 72.558
bias_startup       met on the schematic: 0.038679 us (at most 5) at fast_wcs; 4 values from 0.024922 to 0.038679
startup_stretch    met on the schematic: 3.8088 us (at most 8) at fast_wcs; 4 values from 1.9426 to 3.8088
peakdet_threshold  not measured: 2 of 4 runs gave no value:
r4dac_monotonic    met on the schematic: 1 (at least 1) at cold_high; 4 values from 1 to 1
r4dac_dnl          met on the schematic: 0.0692382 LSB (at most 0.5) at slow_bcs; 4 values from 0.009338 to 0.069238
mid_ripple         missed on the schematic: 67.7456 mV (at most 2) at hot_low; 4 values from 7.9692 to 67.746, 4 outside
bias_good_supply   met on the schematic: 2.485307 V (at least 2.4, at most 2.9) at fast_wcs; 8 values from 2.4853 to 2.7426
level_shift_off    met on the schematic: 4.82473e-07 V (at most 0.3) at hot_low; 4 values from 1.7791e-09 to 4.8247e-07
=================  ========================================================================================================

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
