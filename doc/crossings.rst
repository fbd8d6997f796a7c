======================
KUNAR corner crossings
======================

The converter is signed off at three locked corners: tt, ss_cold (ss, 1.7 V,
-40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors
and capacitors low). The ranges of the specification also allow the crossings
below, where one condition sits at the opposite extreme. Each block's shortest
bench was run once at each of them by ``make -j5 crossings``, outside CI, on
the tree of commit 0a5e8b5 (some bias_startup runs still simulated 40 us
where that commit simulates 20 us; the settled means of the two windows
agree to 0.0001 % at every locked corner). Stage 1 (kunar_mdac1 with its kunar_ota1) is the
layout extracted by Magic with its capacitances wherever a bench holds it
(mdac1_gain, wake_cmfb); every other block is its schematic.

1. Crossings
============

The supply and temperature crossings are the locked corners with another
supply or temperature, set by ``--at``. The passive crossings need corners of
their own, which ``records/crossings.toml`` adds to an include of
``signoff/kunar.toml``. That file lies outside ``signoff/``, so CI never runs
it, and the locked corners are unchanged.

The following table lists the crossings and how each is reached.

================  =======  ======  ===========  ============  =============================================
Crossing          Devices  Supply  Temperature  Res and cap   signoff sim arguments
================  =======  ======  ===========  ============  =============================================
slow_hot_low      ss       1.7 V   85 C         high          ``--corner ss_cold --at temp=85``
fast_cold_high    ff       1.9 V   -40 C        low           ``--corner ff_hot --at temp=-40``
fast_hot_low      ff       1.7 V   85 C         low           ``--corner ff_hot --at temp=85 --at vdd=1.7``
tt_passives_high  tt       1.8 V   27 C         high          ``--corner tt_passives_high --at temp=27``
tt_passives_low   tt       1.8 V   27 C         low           ``--corner tt_passives_low --at temp=27``
ss_passives_low   ss       1.7 V   -40 C        low           ``--corner ss_passives_low --at temp=-40``
ff_passives_high  ff       1.9 V   85 C         high          ``--corner ff_passives_high --at temp=85``
================  =======  ======  ===========  ============  =============================================

Every crossing names its temperature, because a row with a temperature sweep
would otherwise run the crossing at each of its temperatures.

2. Benches
==========

The following table gives the bench run for each block. Each is a bench of
``signoff/kunar.toml`` and is judged by its rows there.
``records/crossings.toml`` adds the plan's block targets that no row holds
(amplify window and current of the clock generator, wrong comparator
decisions, ladder settling and kickback) as stretch rows, which are printed
and gate nothing. The whole converter is run on ``wake_cmfb`` at
``cmfb_level = 0``: code 3, the negative full scale, sampled 1 us after EN
with every CMFB node started at 0 V, against its settled code. The
mdac1_gain and wake_cmfb benches also hold the bias block, clock generator,
ladder and comparators, so those blocks run with their real loads as well.

=================  ============  ===============================
Block              Bench         Deck
=================  ============  ===============================
kunar_bias         bias_startup  ``benches/bias_startup.sp``
kunar_clockgen     clockgen      ``benches/clockgen.sp``
kunar_refladder    refladder     ``benches/refladder.sp``
kunar_comparator   comparator    ``benches/comparator.sp``
kunar_ota1         ota1_loop     ``benches/ota1_loop.sp``
kunar_ota2         ota2_loop     ``benches/ota2_loop.sp``
kunar_ota3         ota3_loop     ``benches/ota3_loop.sp``
kunar_mdac1        mdac1_gain    ``benches/mdac1_gain.sp``
whole converter    wake_cmfb     ``benches/wake_cmfb.sp``
=================  ============  ===============================

3. Results
==========

Every row that these benches judge is met at all seven crossings except the
two preset rows, bias_preset_error and ladder_preset_error, which already miss
at the locked corners and are listed in ``signoff/pending``. At the crossings
they miss at five and three points, worst at slow_hot_low: OTA1's bias current
is 23.7 % below its final value at the CLK rise that ends PRE and tap T09 is
79.1 mV low. IB1, the node that feeds stage 1 with the largest preset load,
is the slowest by far: the five other bias currents are 2.7 % to 4.7 % below
final there (``id_pre2`` to ``id_pre6`` against ``ib_ua`` below). The crossings with high resistors are the
worst, because the bias current, and with it the slew of the IB nodes from
VDD, is least there (4.3 uA at tt_passives_high against 6.0 uA at
tt_passives_low). The converter's own wake-up rows hold at every crossing: the
first sample at code 3, 1 us after EN, equals its settled code and its output
common mode is within 2.9 mV of its settled value. These misses are listed
in ``signoff/pending`` under ``crossing_slow_hot_low``, ``crossing_fast_cold_high``,
``crossing_tt_passives_high``, ``crossing_ss_passives_low`` and
``crossing_ff_passives_high``. No cell was changed for the crossings.

The smallest margins among the rows met are OTA1's first-stage common-mode
loop, 47.4 deg at fast_cold_high and fast_hot_low against at least 45 deg, and
OTA3's differential margin, 63.5 deg at ss_passives_low
against at least 60 deg. The stage-1 gain error is at most 0.086 % (against
0.4 %), and the shorter non-overlap gap of the clock is 1.69 ns at
fast_cold_high against at least 1 ns.

The table below gives the CPU time of ``make -j5 crossings``, from
``/usr/bin/time`` around each run, while three other runs shared the
machine (eight at once).

================  =============  ===========
Bench             Longest run    Seven runs
================  =============  ===========
bias_startup      139 s          903 s
clockgen          68 s           424 s
refladder         126 s          635 s
comparator        13 s           82 s
ota1_loop         12 s           64 s
ota2_loop         6 s            36 s
ota3_loop         7 s            39 s
mdac1_gain        204 s          1012 s
wake_cmfb         344 s          2237 s
total                            90.5 min
================  =============  ===========

4. Figures
==========

The tables below are written by ``make crossings`` through
``scripts/crossings_record.py`` from the logs under ``build/crossings``, one
``signoff sim`` run for each crossing and bench with the cells and benches
named in section 2. The same script writes every figure of every run, with the intermediate
measurements, to ``records/crossings_figures.csv`` and every row verdict to
``records/crossings_rows.csv``.

.. crossings_record.py begin

Rows
----

The table gives the figure of every row at each crossing. A miss is in bold.

==============================  ===============  ==================  ==================  ============  ==================  ===============  ==================  ==================
Row                             Limit            slow_hot_low        fast_cold_high      fast_hot_low  tt_passives_high    tt_passives_low  ss_passives_low     ff_passives_high
==============================  ===============  ==================  ==================  ============  ==================  ===============  ==================  ==================
bias_enable                     at most 1 %      0.3825              0.0216              0.1423        0.07364             0.0726           0.3541              0.2715
bias_power_on                   at most 1 %      0                   0                   0             0                   0                0                   0
bias_preset_error               at most 1 %      **23.71** (missed)  **2.163** (missed)  0.4264        **7.961** (missed)  0.5642           **1.231** (missed)  **15.15** (missed)
clock_gap_min                   at least 1 ns    3.01                1.687               2.234         2.284               2.284            2.975               1.851
clock_gap_max                   at most 4 ns     3.01                1.691               2.236         2.284               2.284            2.976               1.853
clock_early_lead                at least 0.3 ns  1.143               0.6129              0.8485        0.8541              0.8541           1.117               0.7043
clockgen_amplify_window_target  at least 92 ns   96.98               98.26               97.75         97.68               97.68            96.99               98.13
clockgen_current_target         at most 100 uA   54.07               60.19               54.18         57.15               57.15            53.67               60.77
ladder_preset_error             at most 10 mV    **79.05** (missed)  4.773               2.51          **39.61** (missed)  4.018            8.154               **42.86** (missed)
refladder_settle_target         at most 10 mV    4.043               1.184               1.411         3.084               1.735            1.841               3.103
refladder_kickback_target       at most 10 mV    7.55                8.867               8.703         7.784               8.634            8.798               7.849
comparator_delay                at most 3 ns     0.7595              0.4446              0.5358        0.5928              0.5928           0.8584              0.4459
comparator_decision_target      at most 0        0                   0                   0             0                   0                0                   0
ota1_phase_margin               at least 60 deg  73.78               67.74               69.1          72.75               70               69.9                71.62
ota1_cm_phase_margin            at least 45 deg  84.39               74.44               74.29         83.22               74.62            78.15               82.27
ota1_vg_phase_margin            at least 45 deg  57.75               47.37               47.42         56.65               48.12            51.67               55.66
ota2_phase_margin               at least 60 deg  72.99               68.52               69.55         72.74               69.87            67.88               72.3
ota2_cm_phase_margin            at least 45 deg  85.84               78.8                78.71         85.84               77.97            78.63               86.15
ota2_vg_phase_margin            at least 45 deg  61.35               54.46               54.57         61.51               53.86            54.22               62.34
ota3_phase_margin               at least 60 deg  68.12               65.03               66.07         68.22               66.16            63.49               68.01
ota3_cm_phase_margin            at least 45 deg  91.78               87.35               87.38         92.05               86.45            85.9                92.62
ota3_vg_phase_margin            at least 45 deg  72.35               66.68               66.95         73.33               65.33            63.61               75.21
stage1_gain_error               at most 0.4 %    0.0113              0.0094              0.0662        0.054               0.0859           0.0041              0.0665
wakeup_negative_full_scale      at most 1 LSB    0                   0                   0             0                   0                0                   0
wake_cmfb_common_mode           at most 10 mV    2.05                0.89                1.26          0.87                0.75             2.91                2.55
==============================  ===============  ==================  ==================  ============  ==================  ===============  ==================  ==================

bias_startup
------------

The table gives every figure that bias_startup printed as a bare name and value at each crossing.

======================  ============  ==============  ============  ================  ===============  ===============  ================
Figure                  slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
======================  ============  ==============  ============  ================  ===============  ===============  ================
ie_at1                  4.86e-06      5.066e-06       6.637e-06     4.294e-06         6.018e-06        4.95e-06         4.931e-06
id_at1                  3.731e-06     4.957e-06       6.618e-06     3.956e-06         5.989e-06        4.873e-06        4.198e-06
ie_at2                  4.855e-06     5.065e-06       6.637e-06     4.293e-06         6.018e-06        4.949e-06        4.927e-06
id_at2                  4.643e-06     5.046e-06       6.646e-06     4.167e-06         6.013e-06        4.922e-06        4.736e-06
ie_at3                  4.854e-06     5.065e-06       6.637e-06     4.292e-06         6.018e-06        4.949e-06        4.927e-06
id_at3                  4.734e-06     5.058e-06       6.641e-06     4.238e-06         6.016e-06        4.939e-06        4.829e-06
ie_at4                  4.854e-06     5.065e-06       6.637e-06     4.292e-06         6.018e-06        4.949e-06        4.927e-06
id_at4                  4.738e-06     5.054e-06       6.642e-06     4.231e-06         6.01e-06         4.937e-06        4.825e-06
ie_at5                  4.854e-06     5.065e-06       6.637e-06     4.292e-06         6.018e-06        4.949e-06        4.927e-06
id_at5                  4.738e-06     5.056e-06       6.638e-06     4.232e-06         6.012e-06        4.937e-06        4.828e-06
ie_at6                  4.854e-06     5.065e-06       6.637e-06     4.292e-06         6.018e-06        4.949e-06        4.927e-06
id_at6                  4.739e-06     5.056e-06       6.642e-06     4.231e-06         6.012e-06        4.937e-06        4.83e-06
vdd_e                   1.7           1.9             1.7           1.8               1.8              1.7              1.9
tpre                    1.505e-06     1.503e-06       1.5e-06       1.504e-06         1.504e-06        1.505e-06        1.503e-06
tedge                   1.5e-06       1.5e-06         1.5e-06       1.5e-06           1.5e-06          1.5e-06          1.5e-06
id_pre1                 3.717e-06     4.956e-06       6.618e-06     3.953e-06         5.988e-06        4.872e-06        4.191e-06
ie_pre1                 4.86e-06      5.065e-06       6.637e-06     4.294e-06         6.018e-06        4.95e-06         4.93e-06
id_pre2                 4.644e-06     5.046e-06       6.646e-06     4.166e-06         6.012e-06        4.921e-06        4.735e-06
ie_pre2                 4.855e-06     5.065e-06       6.637e-06     4.293e-06         6.018e-06        4.949e-06        4.927e-06
id_pre3                 4.735e-06     5.058e-06       6.641e-06     4.237e-06         6.015e-06        4.939e-06        4.828e-06
ie_pre3                 4.854e-06     5.065e-06       6.637e-06     4.292e-06         6.018e-06        4.949e-06        4.927e-06
id_pre4                 4.739e-06     5.054e-06       6.642e-06     4.231e-06         6.01e-06         4.937e-06        4.824e-06
ie_pre4                 4.854e-06     5.065e-06       6.637e-06     4.292e-06         6.018e-06        4.949e-06        4.927e-06
id_pre5                 4.738e-06     5.056e-06       6.638e-06     4.232e-06         6.012e-06        4.937e-06        4.827e-06
ie_pre5                 4.854e-06     5.065e-06       6.637e-06     4.292e-06         6.018e-06        4.949e-06        4.927e-06
id_pre6                 4.739e-06     5.055e-06       6.642e-06     4.231e-06         6.011e-06        4.936e-06        4.829e-06
ie_pre6                 4.854e-06     5.065e-06       6.637e-06     4.292e-06         6.018e-06        4.949e-06        4.927e-06
ve_at                   0.2688        0.3314          0.3206        0.3055            0.2915           0.1164           0.5323
ip_at1                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at2                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at3                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at4                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at5                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at6                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
vp_at                   0.2883        0.3211          0.2788        0.3248            0.2871           0.1297           0.4987
enable_error_pct        0.3825        0.0216          0.1423        0.07364           0.0726           0.3541           0.2715
enable_ota_error_pct    23.43         2.148           0.4257        7.906             0.5565           1.207            15.01
preset_error_pct        23.71         2.163           0.4264        7.961             0.5642           1.231            15.15
preset_sink_error_pct   0.3792        0.02481         0.1434        0.07636           0.07268          0.3497           0.2753
preset_ns               505.2         502.9           500.2         503.8             503.9            505              503.3
power_on_error_pct      0             0               0             0                 0                0                0
ib_ua                   4.873         5.066           6.647         4.295             6.022            4.932            4.94
vcmi_v                  0.2883        0.3211          0.2788        0.3248            0.2871           0.1297           0.4986
vcmi_error_mv           19.52         10.31           41.85         19.29             4.391            13.27            33.62
vcmi_overshoot_mv       105.7         187.8           174.3         37.92             98.45            79.32            117.5
vcmi_power_on_error_mv  0             0               0             0                 0                0                0
vcmi_target_error_mv    -66.03        -76.85          -114.9        -57.77            -95.51           -32.59           -95.02
vcmi_bulk_vdd_error_mv  5.938         -10.29          -41.54        11.71             -26.03           32.33            -21.66
supply_current_ua       37.75         39.2            51.49         33.26             46.65            38.1             38.24
powerdown_current_ua    0.0002352     9.124e-05       0.0007688     9.206e-05         9.206e-05        7.984e-05        0.0008939
======================  ============  ==============  ============  ================  ===============  ===============  ================

clockgen
--------

The table gives every figure that clockgen printed as a bare name and value at each crossing.

=========================  ============  ==============  ============  ================  ===============  ===============  ================
Figure                     slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
=========================  ============  ==============  ============  ================  ===============  ===============  ================
p2f                        8.523e-07     8.514e-07       8.518e-07     8.518e-07         8.518e-07        8.522e-07        8.516e-07
p2ef                       8.512e-07     8.508e-07       8.509e-07     8.51e-07          8.51e-07         8.511e-07        8.508e-07
p1r                        8.553e-07     8.531e-07       8.54e-07      8.541e-07         8.541e-07        8.552e-07        8.534e-07
p1er                       8.551e-07     8.529e-07       8.539e-07     8.539e-07         8.539e-07        8.55e-07         8.533e-07
p1ef                       9.512e-07     9.508e-07       9.509e-07     9.51e-07          9.51e-07         9.511e-07        9.509e-07
p1f                        9.523e-07     9.514e-07       9.518e-07     9.518e-07         9.518e-07        9.523e-07        9.516e-07
p2r                        9.553e-07     9.531e-07       9.54e-07      9.541e-07         9.541e-07        9.552e-07        9.534e-07
p2er                       9.551e-07     9.53e-07        9.539e-07     9.54e-07          9.54e-07         9.55e-07         9.533e-07
p2f2                       1.052e-06     1.051e-06       1.052e-06     1.052e-06         1.052e-06        1.052e-06        1.052e-06
ckor                       9.513e-07     9.509e-07       9.51e-07      9.511e-07         9.511e-07        9.513e-07        9.509e-07
ckof                       8.553e-07     8.53e-07        8.54e-07      8.54e-07          8.54e-07         8.55e-07         8.534e-07
cker                       8.513e-07     8.508e-07       8.51e-07      8.511e-07         8.511e-07        8.513e-07        8.509e-07
ckef                       9.553e-07     9.531e-07       9.54e-07      9.541e-07         9.541e-07        9.551e-07        9.534e-07
vdd_v                      0.85          0.95            0.85          0.9               0.9              0.85             0.95
enr                        1.303e-07     1.303e-07       1.303e-07     1.303e-07         1.303e-07        1.303e-07        1.303e-07
pref                       6.557e-07     6.532e-07       6.543e-07     6.543e-07         6.543e-07        6.554e-07        6.536e-07
gap_min_ns                 3.01          1.687           2.234         2.284             2.284            2.975            1.851
gap_max_ns                 3.01          1.691           2.236         2.284             2.284            2.976            1.853
lead_min_ns                1.143         0.6129          0.8485        0.8541            0.8541           1.117            0.7043
lead_max_ns                1.155         0.6133          0.8577        0.8629            0.8629           1.122            0.7106
early_rise_skew_ns         0.2218        0.1328          0.1661        0.1731            0.1731           0.2163           0.1441
high_min_ns                96.98         98.26           97.75         97.68             97.68            96.99            98.13
cko_skew_ns                0.1241        0.0717          0.0736        0.1               0.1              0.1924           0.0506
cko_fall_skew_ns           0.081         0.0654          0.0575        0.0774            0.0774           0.149            0.042
edge_max_ns                0.8614        0.5834          0.6813        0.7189            0.7189           0.9564           0.5892
pre_width_ns               525.4         523             524           524.1             524.1            525.2            523.4
current_ua                 54.07         60.19           54.18         57.15             57.15            53.67            60.77
disabled_high_max_v        3.37e-06      5.715e-06       4.112e-06     3.198e-06         3.198e-06        3.433e-06        4.464e-06
disabled_complement_min_v  1.7           1.9             1.7           1.8               1.8              1.7              1.9
disabled_current_ua        0.1526        0.1627          0.1903        0.1555            0.1555           0.1377           0.24
=========================  ============  ==============  ============  ================  ===============  ===============  ================

refladder
---------

The table gives every figure that refladder printed as a bare name and value at each crossing.

===================  ============  ==============  ============  ================  ===============  ===============  ================
Figure               slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
===================  ============  ==============  ============  ================  ===============  ===============  ================
supply               1.7           1.9             1.7           1.8               1.8              1.7              1.9
tper                 2e-07         2e-07           2e-07         2e-07             2e-07            2e-07            2e-07
tpre                 5.053e-07     5.03e-07        5.039e-07     5.04e-07          5.04e-07         5.051e-07        5.034e-07
tedge                5.003e-07     5.003e-07       5.003e-07     5.003e-07         5.003e-07        5.003e-07        5.003e-07
f07                  0.6976        0.6996          0.6995        0.6982            0.6993           0.6993           0.6982
f08                  0.7966        0.7994          0.7993        0.7975            0.7989           0.7989           0.7974
f09                  0.896         0.8992          0.899         0.8969            0.8986           0.8985           0.8969
f10                  0.9962        0.999           0.9988        0.9971            0.9984           0.9983           0.9971
f11                  1.097         1.099           1.099         1.097             1.098            1.098            1.097
e07                  0.6565        0.697           0.698         0.676             0.697            0.6948           0.6722
e08                  0.7358        0.7956          0.7971        0.7655            0.7957           0.7923           0.7609
e09                  0.8169        0.8945          0.8965        0.8573            0.8945           0.8904           0.854
e10                  0.9352        0.9952          0.9966        0.9651            0.9952           0.9918           0.9605
e11                  1.055         1.096           1.097         1.075             1.096            1.094            1.071
tkick                8.012e-07     8.008e-07       8.009e-07     8.01e-07          8.01e-07         8.011e-07        8.008e-07
tcke                 9.012e-07     9.008e-07       9.009e-07     9.009e-07         9.009e-07        9.011e-07        9.008e-07
p07                  0.695         0.7001          0.7003        0.6987            0.6999           0.6994           0.699
p08                  0.7929        0.8             0.8003        0.798             0.7997           0.7991           0.7985
p09                  0.8914        0.8999          0.9002        0.8976            0.8996           0.8988           0.898
p10                  0.9924        0.9996          0.9998        0.9977            0.9993           0.9986           0.9981
p11                  1.094         1.099           1.099         1.098             1.099            1.098            1.098
kafter               0.01368       0.006711        0.008775      0.0114            0.01018          0.01027          0.01505
knext                0.004635      0.0007238       0.001219      0.0005872         0.0009845        0.0002567        0.00118
kpair                0.00755       0.008867        0.008703      0.007784          0.008634         0.008798         0.007849
preset_tap_error_mv  79.05         4.773           2.51          39.61             4.018            8.154            42.86
preset_ns            455.3         453             453.9         454               454              455.1            453.4
tap_error_mv         4.043         1.184           1.411         3.084             1.735            1.841            3.103
kick_mv              38.56         46.97           51.15         39.11             47.28            41.1             43.54
kick_5ns_mv          13.68         6.711           8.775         11.4              10.18            10.27            15.05
kick_next_edge_mv    4.635         0.7238          1.219         0.5872            0.9845           0.2567           1.18
threshold_kick_mv    7.55          8.867           8.703         7.784             8.634            8.798            7.849
ladder_ua            11.34         13.38           12.63         10.98             13.26            14.01            10.48
ladder_kohm          70.4          59.64           63.21         72.69             60.19            56.95            76.22
===================  ============  ==============  ============  ================  ===============  ===============  ================

comparator
----------

The table gives every figure that comparator printed as a bare name and value at each crossing.

===============  ============  ==============  ============  ================  ===============  ===============  ================
Figure           slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
===============  ============  ==============  ============  ================  ===============  ===============  ================
supply           1.7           1.9             1.7           1.8               1.8              1.7              1.9
tper             2e-07         2e-07           2e-07         2e-07             2e-07            2e-07            2e-07
late             1.7           1.9             1.7           1.8               1.8              1.7              1.9
delay_ns         0.7595        0.4446          0.5358        0.5928            0.5928           0.8584           0.4459
decision_errors  0             0               0             0                 0                0                0
current_ua       0.4602        0.4456          0.4506        0.4546            0.4546           0.415            0.5092
energy_fj        156.5         169.3           153.2         163.7             163.7            141.1            193.5
===============  ============  ==============  ============  ================  ===============  ===============  ================

ota1_loop
---------

The table gives every figure that ota1_loop printed as a bare name and value at each crossing.

===============  ============  ==============  ============  ================  ===============  ===============  ================
Figure           slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
===============  ============  ==============  ============  ================  ===============  ===============  ================
ib_ua            4.873         5.066           6.647         4.295             6.022            4.932            4.94
vcmi_v           0.2883        0.3211          0.2788        0.3248            0.2871           0.1297           0.4987
pm_deg           73.78         67.74           69.1          72.75             70               69.9             71.62
ugf_mhz          25.35         40.48           37.51         25.9              39.18            39.84            25.66
dc_return_db     63.67         62.81           61.27         64.5              62.2             62.56            64.19
cm_pm_deg        84.39         74.44           74.29         83.22             74.62            78.15            82.27
cm_ugf_mhz       15.56         23.84           23.24         16.14             22.94            20.96            17.05
cm_dc_return_db  43.42         42.35           41.36         42.99             42.35            44.62            42.28
vg_pm_deg        57.75         47.37           47.42         56.65             48.12            51.67            55.66
vg_ugf_mhz       14.69         24.6            24.06         15.61             23.25            20.02            17.17
vg_dc_return_db  38.26         41.11           38.53         39.86             39.44            39.02            39.51
===============  ============  ==============  ============  ================  ===============  ===============  ================

ota2_loop
---------

The table gives every figure that ota2_loop printed as a bare name and value at each crossing.

===============  ============  ==============  ============  ================  ===============  ===============  ================
Figure           slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
===============  ============  ==============  ============  ================  ===============  ===============  ================
ib_ua            4.873         5.066           6.647         4.295             6.022            4.932            4.94
vcmi_v           0.2883        0.3211          0.2788        0.3248            0.2871           0.1297           0.4987
pm_deg           72.99         68.52           69.55         72.74             69.87            67.88            72.3
ugf_mhz          26.44         43.12           39.97         26.96             41.79            42.44            26.67
dc_return_db     72.39         73.95           69.73         74.49             72.16            73.2             73.68
cm_pm_deg        85.84         78.8            78.71         85.84             77.97            78.63            86.15
cm_ugf_mhz       16.25         24.41           23.95         16.6              23.81            22.21            17.45
cm_dc_return_db  43.02         42.45           41.37         42.89             42.25            44.02            42.33
vg_pm_deg        61.35         54.46           54.57         61.51             53.86            54.22            62.34
vg_ugf_mhz       15.58         25              24.75         16.07             24.27            21.63            17.37
vg_dc_return_db  38.54         40.88           38.39         39.9              39.47            39.44            39.36
===============  ============  ==============  ============  ================  ===============  ===============  ================

ota3_loop
---------

The table gives every figure that ota3_loop printed as a bare name and value at each crossing.

===============  ============  ==============  ============  ================  ===============  ===============  ================
Figure           slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
===============  ============  ==============  ============  ================  ===============  ===============  ================
ib_ua            4.873         5.066           6.647         4.295             6.022            4.932            4.94
vcmi_v           0.2883        0.3211          0.2788        0.3248            0.2871           0.1297           0.4987
pm_deg           68.12         65.03           66.07         68.22             66.16            63.49            68.01
ugf_mhz          22.68         36.8            34.08         23.24             35.57            36.02            22.98
dc_return_db     70.76         72.25           68.08         72.79             70.5             71.5             71.89
cm_pm_deg        91.78         87.35           87.38         92.05             86.45            85.9             92.62
cm_ugf_mhz       18.29         26.7            25.68         18.36             26.38            26.3             18.48
cm_dc_return_db  39.8          39.66           39.05         39.83             39.43            40.07            39.68
vg_pm_deg        72.35         66.68           66.95         73.33             65.33            63.61            75.21
vg_ugf_mhz       21.07         33.58           32.84         21.3              32.94            30.67            22.49
vg_dc_return_db  40.66         42.86           39.84         41.99             41.39            42.24            40.98
===============  ============  ==============  ============  ================  ===============  ===============  ================

mdac1_gain
----------

The table gives every figure that mdac1_gain printed as a bare name and value at each crossing.

================  ============  ==============  ============  ================  ===============  ===============  ================
Figure            slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
================  ============  ==============  ============  ================  ===============  ===============  ================
vin9              0.7799        0.78            0.78          0.7803            0.7804           0.78             0.7799
vin10             -0.7799       -0.78           -0.7799       -0.7803           -0.7803          -0.78            -0.7797
vin11             0.7799        0.7799          0.7801        0.7803            0.7803           0.78             0.7797
vin12             -0.7799       -0.78           -0.7802       -0.7803           -0.7803          -0.78            -0.7798
t9                1.901e-06     1.901e-06       1.901e-06     1.901e-06         1.901e-06        1.901e-06        1.901e-06
t10               2.101e-06     2.101e-06       2.101e-06     2.101e-06         2.101e-06        2.101e-06        2.101e-06
t11               2.301e-06     2.301e-06       2.301e-06     2.301e-06         2.301e-06        2.301e-06        2.301e-06
t12               2.501e-06     2.501e-06       2.501e-06     2.501e-06         2.501e-06        2.501e-06        2.501e-06
r9                0.7615        0.7621          0.7618        0.7618            0.7623           0.7619           0.7615
r10               -0.7585       -0.7577         -0.7578       -0.7586           -0.758           -0.758           -0.7583
r11               0.7614        0.7621          0.7618        0.7618            0.7621           0.7619           0.7618
r12               -0.7585       -0.7577         -0.7578       -0.7586           -0.7579          -0.758           -0.7583
d9h               1.7           1.9             1.7           1.8               1.8              1.7              1.9
d9l               1.7           1.9             1.7           1.8               1.8              1.7              1.9
d10h              -1.46e-06     2.146e-06       3.297e-06     -1.166e-06        2.977e-06        2.665e-06        7.375e-07
d10l              -1.061e-06    1.788e-06       2.878e-06     -8.922e-07        2.499e-06        2.183e-06        6.801e-07
r9_60             0.7609        0.762           0.7617        0.761             0.7618           0.7618           0.7611
r10_60            -0.7578       -0.7576         -0.7577       -0.7576           -0.7577          -0.7579          -0.7575
r9_70             0.7612        0.7619          0.7616        0.7614            0.7617           0.7617           0.7615
r10_70            -0.7583       -0.7574         -0.7575       -0.7582           -0.7575          -0.7578          -0.7581
r9_80             0.7613        0.7619          0.7616        0.7614            0.7618           0.7617           0.7614
r10_80            -0.7583       -0.7575         -0.7576       -0.7582           -0.7576          -0.7578          -0.758
gain_error_a_pct  -0.0113       0.0094          0.0238        0.054             0.0825           0.004            -0.0442
gain_error_b_pct  -0.0094       0.0048          0.0662        0.054             0.0859           0.0041           -0.0665
gain_error_pct    0.0113        0.0094          0.0662        0.054             0.0859           0.0041           0.0665
error_60ns_pct    0.0682        0.0214          0.0378        0.1749            0.1259           0.0232           0.0407
error_70ns_pct    0.0153        0.0453          0.0537        0.1045            0.1445           0.0314           -0.0296
error_80ns_pct    0.0107        0.0397          0.048         0.1025            0.1402           0.0343           -0.0197
================  ============  ==============  ============  ================  ===============  ===============  ================

wake_cmfb
---------

The table gives every figure that wake_cmfb printed as a bare name and value at each crossing.

================  ============  ==============  ============  ================  ===============  ===============  ================
Figure            slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
================  ============  ==============  ============  ================  ===============  ===============  ================
wake_code         3             3               3             3                 3                3                3
settled_code      3             3               3             3                 3                3                3
wakeup_error_lsb  0             0               0             0                 0                0                0
cm_error_mv       2.05          0.89            1.26          0.87              0.75             2.91             2.55
cm_worst_stage    6             1               1             1                 1                2                1
================  ============  ==============  ============  ================  ===============  ===============  ================

.. crossings_record.py end
