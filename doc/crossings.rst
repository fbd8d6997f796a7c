======================
KUNAR corner crossings
======================

The converter is signed off at three locked corners: tt, ss_cold (ss, 1.7 V,
-40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors
and capacitors low). The ranges of the specification also allow the crossings
below, where one condition sits at the opposite extreme. Each block's shortest
bench was run once at each of them by ``make -j5 crossings``, outside CI, on
the tree of commit e7e9b24. Stage 1 (kunar_mdac1 with its kunar_ota1) is the
layout extracted by Magic with its capacitances wherever a bench holds it
(every bench below but comparator, ota2_loop and ota3_loop); every other
block is its schematic.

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
is 20.2 % below its final value at the CLK rise that ends PRE and tap T09 is
80.7 mV low. IB1, the node that feeds stage 1 with the largest preset load,
is the slowest by far: the five other bias currents are 2.9 % to 5.2 % below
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
OTA3's differential margin, 63.8 deg at ss_passives_low
against at least 60 deg. The stage-1 gain error is at most 0.160 % and its
DAC step error at most 0.063 % (against 0.4 % each), and the shorter
non-overlap gap of the clock is 1.44 ns at fast_cold_high against at least
1 ns, with the clock generator loaded by the converter's stages, sub-ADCs and
flash.

The table below gives the CPU time of ``make -j5 crossings``, from
``/usr/bin/time`` around each run, beside the two runs of ``make
redundancy-record`` (seven at once).

================  =============  ===========
Bench             Longest run    Seven runs
================  =============  ===========
bias_startup      80 s           377 s
clockgen          121 s          662 s
refladder         62 s           340 s
comparator        10 s           54 s
ota1_loop         6 s            36 s
ota2_loop         4 s            23 s
ota3_loop         4 s            22 s
mdac1_gain        87 s           488 s
wake_cmfb         209 s          1242 s
total                            54.1 min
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
bias_enable                     at most 1 %      0.3473              0.01046             0.121         0.0308              0.06604          0.3103              0.2029
bias_power_on                   at most 1 %      0                   0                   0             0                   0                0                   0
bias_preset_error               at most 1 %      **20.2** (missed)   **1.611** (missed)  0.1048        **7.835** (missed)  0.4838           **1.333** (missed)  **13.33** (missed)
clock_gap_min                   at least 1 ns    2.697               1.438               1.955         1.918               1.977            2.508               1.575
clock_gap_max                   at most 4 ns     2.715               1.46                1.96          1.998               2.003            2.571               1.605
clock_early_lead                at least 0.3 ns  1.072               0.5821              0.794         0.8052              0.8045           1.047               0.6635
clock_comparator_skew           at most 1 ns     0.181               0.0992              0.1294        0.1357              0.1352           0.187               0.108
clock_amplify_window            at least 92 ns   97.28               98.5                98.01         98.03               97.97            97.47               98.39
clockgen_amplify_window_target  at least 92 ns   97.28               98.5                98.01         98.03               97.97            97.47               98.39
clockgen_current_target         at most 100 uA   20.63               22.65               22.16         21.65               21.7             19.18               24.69
ladder_preset_error             at most 10 mV    **80.74** (missed)  3.868               1.691         **41.08** (missed)  4.066            9.139               **42.81** (missed)
refladder_settle_target         at most 10 mV    5.168               1.262               1.438         3.382               1.791            1.873               3.472
refladder_kickback_target       at most 10 mV    6.911               7.887               7.822         7.174               7.664            7.226               7.24
comparator_delay                at most 3 ns     0.7595              0.4446              0.5358        0.5928              0.5928           0.8584              0.4459
comparator_decision_target      at most 0        0                   0                   0             0                   0                0                   0
ota1_phase_margin               at least 60 deg  73.78               67.74               69.1          72.75               70               69.9                71.62
ota1_cm_phase_margin            at least 45 deg  84.39               74.44               74.29         83.22               74.62            78.15               82.27
ota1_vg_phase_margin            at least 45 deg  57.75               47.37               47.42         56.65               48.12            51.67               55.66
ota2_phase_margin               at least 60 deg  72.97               68.54               69.57         72.72               69.9             67.9                72.28
ota2_cm_phase_margin            at least 45 deg  85.84               78.8                78.71         85.84               77.96            78.63               86.16
ota2_vg_phase_margin            at least 45 deg  61.35               54.45               54.56         61.51               53.86            54.21               62.35
ota3_phase_margin               at least 60 deg  67.92               65.29               66.32         68.03               66.42            63.81               67.83
ota3_cm_phase_margin            at least 45 deg  91.78               87.35               87.38         92.04               86.45            85.9                92.62
ota3_vg_phase_margin            at least 45 deg  72.36               66.67               66.94         73.34               65.32            63.6                75.22
stage1_gain_error               at most 0.4 %    0.053               0.0984              0.1595        0.0749              0.1118           0.0546              0.0304
stage1_dac_step                 at most 0.4 %    0.0173              0.0405              0.0338        0.0407              0.0243           0.0481              0.0625
wakeup_negative_full_scale      at most 1 LSB    0                   0                   0             0                   0                0                   0
wake_cmfb_common_mode           at most 10 mV    1.96                1.33                1.77          0.9                 0.51             2.56                2.93
==============================  ===============  ==================  ==================  ============  ==================  ===============  ==================  ==================

bias_startup
------------

The table gives every figure that bias_startup printed as a bare name and value at each crossing.

======================  ============  ==============  ============  ================  ===============  ===============  ================
Figure                  slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
======================  ============  ==============  ============  ================  ===============  ===============  ================
ie_at1                  4.861e-06     5.066e-06       6.639e-06     4.297e-06         6.019e-06        4.948e-06        4.934e-06
id_at1                  3.899e-06     4.985e-06       6.652e-06     3.961e-06         5.994e-06        4.868e-06        4.287e-06
ie_at2                  4.857e-06     5.066e-06       6.638e-06     4.295e-06         6.018e-06        4.947e-06        4.931e-06
id_at2                  4.619e-06     5.05e-06        6.653e-06     4.169e-06         6.015e-06        4.918e-06        4.736e-06
ie_at3                  4.856e-06     5.066e-06       6.639e-06     4.295e-06         6.018e-06        4.947e-06        4.93e-06
id_at3                  4.73e-06      5.062e-06       6.646e-06     4.242e-06         6.017e-06        4.936e-06        4.832e-06
ie_at4                  4.856e-06     5.066e-06       6.639e-06     4.295e-06         6.018e-06        4.947e-06        4.93e-06
id_at4                  4.731e-06     5.056e-06       6.646e-06     4.233e-06         6.012e-06        4.934e-06        4.827e-06
ie_at5                  4.856e-06     5.066e-06       6.639e-06     4.295e-06         6.018e-06        4.947e-06        4.93e-06
id_at5                  4.731e-06     5.059e-06       6.643e-06     4.234e-06         6.013e-06        4.934e-06        4.831e-06
ie_at6                  4.856e-06     5.066e-06       6.639e-06     4.295e-06         6.018e-06        4.947e-06        4.93e-06
id_at6                  4.731e-06     5.057e-06       6.646e-06     4.234e-06         6.013e-06        4.933e-06        4.833e-06
vdd_e                   1.7           1.9             1.7           1.8               1.8              1.7              1.9
tpre                    1.505e-06     1.503e-06       1.504e-06     1.504e-06         1.504e-06        1.505e-06        1.503e-06
tedge                   1.5e-06       1.5e-06         1.5e-06       1.5e-06           1.5e-06          1.5e-06          1.5e-06
id_pre1                 3.889e-06     4.984e-06       6.653e-06     3.959e-06         5.993e-06        4.867e-06        4.281e-06
ie_pre1                 4.861e-06     5.066e-06       6.639e-06     4.297e-06         6.019e-06        4.947e-06        4.933e-06
id_pre2                 4.62e-06      5.05e-06        6.653e-06     4.168e-06         6.015e-06        4.917e-06        4.734e-06
ie_pre2                 4.857e-06     5.066e-06       6.638e-06     4.295e-06         6.018e-06        4.947e-06        4.931e-06
id_pre3                 4.729e-06     5.062e-06       6.646e-06     4.242e-06         6.017e-06        4.936e-06        4.831e-06
ie_pre3                 4.856e-06     5.066e-06       6.639e-06     4.295e-06         6.018e-06        4.947e-06        4.93e-06
id_pre4                 4.731e-06     5.056e-06       6.646e-06     4.233e-06         6.012e-06        4.934e-06        4.827e-06
ie_pre4                 4.856e-06     5.066e-06       6.639e-06     4.295e-06         6.018e-06        4.947e-06        4.93e-06
id_pre5                 4.73e-06      5.058e-06       6.643e-06     4.234e-06         6.013e-06        4.934e-06        4.83e-06
ie_pre5                 4.856e-06     5.066e-06       6.639e-06     4.295e-06         6.018e-06        4.947e-06        4.93e-06
id_pre6                 4.731e-06     5.057e-06       6.646e-06     4.233e-06         6.013e-06        4.933e-06        4.832e-06
ie_pre6                 4.856e-06     5.066e-06       6.639e-06     4.295e-06         6.018e-06        4.947e-06        4.93e-06
ve_at                   0.2787        0.3347          0.3235        0.3106            0.2978           0.1147           0.5368
ip_at1                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at2                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at3                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at4                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at5                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at6                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
vp_at                   0.2883        0.3211          0.2788        0.3248            0.2871           0.1297           0.4987
enable_error_pct        0.3473        0.01046         0.121         0.0308            0.06604          0.3103           0.2029
enable_ota_error_pct    19.99         1.598           0.1057        7.783             0.4783           1.308            13.22
preset_error_pct        20.2          1.611           0.1048        7.835             0.4838           1.333            13.33
preset_sink_error_pct   0.3467        0.008212        0.1214        0.02891           0.06552          0.3038           0.2064
preset_ns               505.2         502.9           503.9         503.9             503.9            505              503.3
power_on_error_pct      0             0               0             0                 0                0                0
ib_ua                   4.873         5.066           6.647         4.295             6.022            4.932            4.94
vcmi_v                  0.2883        0.3211          0.2788        0.3248            0.2871           0.1297           0.4986
vcmi_error_mv           9.639         13.61           44.79         14.27             10.74            15               38.15
vcmi_overshoot_mv       98.93         122.3           173.5         36.26             99.41            77.91            109.1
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
p2f                        8.521e-07     8.512e-07       8.516e-07     8.516e-07         8.516e-07        8.52e-07         8.514e-07
p2ef                       8.51e-07      8.507e-07       8.508e-07     8.508e-07         8.508e-07        8.509e-07        8.507e-07
p1r                        8.548e-07     8.527e-07       8.535e-07     8.536e-07         8.536e-07        8.546e-07        8.53e-07
p1er                       8.546e-07     8.526e-07       8.534e-07     8.535e-07         8.534e-07        8.544e-07        8.528e-07
p1ef                       9.51e-07      9.507e-07       9.508e-07     9.508e-07         9.508e-07        9.509e-07        9.507e-07
p1f                        9.521e-07     9.513e-07       9.516e-07     9.517e-07         9.517e-07        9.52e-07         9.514e-07
p2r                        9.548e-07     9.528e-07       9.536e-07     9.536e-07         9.536e-07        9.545e-07        9.53e-07
p2er                       9.546e-07     9.527e-07       9.534e-07     9.535e-07         9.535e-07        9.544e-07        9.529e-07
p2f2                       1.052e-06     1.051e-06       1.052e-06     1.052e-06         1.052e-06        1.052e-06        1.051e-06
ckor                       9.512e-07     9.508e-07       9.509e-07     9.51e-07          9.51e-07         9.511e-07        9.508e-07
ckof                       8.549e-07     8.528e-07       8.536e-07     8.537e-07         8.536e-07        8.546e-07        8.53e-07
cker                       8.512e-07     8.508e-07       8.509e-07     8.509e-07         8.509e-07        8.511e-07        8.508e-07
ckef                       9.549e-07     9.528e-07       9.536e-07     9.537e-07         9.537e-07        9.547e-07        9.53e-07
vdd_v                      0.85          0.95            0.85          0.9               0.9              0.85             0.95
enr                        1.303e-07     1.303e-07       1.303e-07     1.303e-07         1.303e-07        1.303e-07        1.303e-07
pref                       6.553e-07     6.53e-07        6.539e-07     6.539e-07         6.54e-07         6.551e-07        6.533e-07
gap_min_ns                 2.697         1.438           1.955         1.918             1.977            2.508            1.575
gap_max_ns                 2.715         1.46            1.96          1.998             2.003            2.571            1.605
lead_min_ns                1.072         0.5821          0.794         0.8052            0.8045           1.047            0.6635
lead_max_ns                1.114         0.5974          0.8186        0.8209            0.8202           1.08             0.6843
early_rise_skew_ns         0.1769        0.1022          0.1537        0.124             0.1549           0.1635           0.1349
high_min_ns                97.28         98.5            98.01         98.03             97.97            97.47            98.39
cko_skew_ns                0.181         0.0992          0.1294        0.1357            0.1352           0.187            0.108
cko_fall_skew_ns           0.0814        0.0787          0.0615        0.1052            0.0525           0.1526           0.065
edge_max_ns                0.4039        0.2542          0.3621        0.3301            0.3309           0.4234           0.308
pre_width_ns               525           522.8           523.7         523.7             523.8            524.8            523.1
current_ua                 20.63         22.65           22.16         21.65             21.7             19.18            24.69
disabled_high_max_v        7.822e-06     2.444e-05       1.08e-05      4.159e-06         4.157e-06        2.709e-05        1.134e-05
disabled_complement_min_v  1.7           1.9             1.7           1.8               1.8              1.7              1.9
disabled_current_ua        0.1539        0.1751          0.191         0.1608            0.1605           0.1445           0.2513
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
f07                  0.6969        0.6996          0.6995        0.698             0.6992           0.6992           0.698
f08                  0.7957        0.7993          0.7992        0.7972            0.7988           0.7988           0.7971
f09                  0.8948        0.899           0.8989        0.8966            0.8985           0.8985           0.8965
f10                  0.9952        0.9989          0.9988        0.9968            0.9983           0.9983           0.9968
f11                  1.096         1.099           1.099         1.097             1.098            1.098            1.097
e07                  0.6549        0.6973          0.6983        0.6749            0.697            0.6941           0.671
e08                  0.7337        0.7961          0.7977        0.7641            0.7956           0.7915           0.7599
e09                  0.8141        0.8952          0.8972        0.8555            0.8944           0.8893           0.8537
e10                  0.9331        0.9957          0.9972        0.9636            0.9951           0.9909           0.9594
e11                  1.054         1.096           1.097         1.074             1.096            1.093            1.07
tkick                8.012e-07     8.008e-07       8.009e-07     8.01e-07          8.01e-07         8.011e-07        8.008e-07
tcke                 9.012e-07     9.008e-07       9.009e-07     9.009e-07         9.009e-07        9.011e-07        9.008e-07
p07                  0.6956        0.7004          0.7006        0.6989            0.7002           0.6995           0.6995
p08                  0.7937        0.8005          0.8008        0.7984            0.8001           0.7992           0.7992
p09                  0.8924        0.9004          0.9008        0.898             0.9              0.8989           0.899
p10                  0.9933        1               1             0.9981            0.9996           0.9987           0.9989
p11                  1.095         1.1             1.1           1.098             1.099            1.098            1.099
kafter               0.01549       0.00848         0.01028       0.01204           0.01035          0.01061          0.01612
knext                0.002498      0.001355        0.001838      0.001391          0.00152          0.0004634        0.002404
kpair                0.006911      0.007887        0.007822      0.007174          0.007664         0.007226         0.00724
preset_tap_error_mv  80.74         3.868           1.691         41.08             4.066            9.139            42.81
preset_ns            455.3         453             453.9         454               454              455.1            453.4
tap_error_mv         5.168         1.262           1.438         3.382             1.791            1.873            3.472
kick_mv              37.61         46.36           50.13         38.69             46.39            39.74            42.81
kick_5ns_mv          15.49         8.48            10.28         12.04             10.35            10.61            16.12
kick_next_edge_mv    2.498         1.355           1.838         1.391             1.52             0.4634           2.404
threshold_kick_mv    6.911         7.887           7.822         7.174             7.664            7.226            7.24
ladder_ua            11.3          13.37           12.6          10.99             13.24            13.99            10.46
ladder_kohm          70.6          59.71           63.32         72.62             60.27            57.02            76.32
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
pm_deg           72.97         68.54           69.57         72.72             69.9             67.9             72.28
ugf_mhz          26.43         43.13           39.98         26.95             41.8             42.45            26.66
dc_return_db     72.39         73.95           69.73         74.49             72.16            73.2             73.68
cm_pm_deg        85.84         78.8            78.71         85.84             77.96            78.63            86.16
cm_ugf_mhz       16.25         24.41           23.95         16.6              23.82            22.22            17.44
cm_dc_return_db  43.02         42.45           41.37         42.89             42.25            44.02            42.33
vg_pm_deg        61.35         54.45           54.56         61.51             53.86            54.21            62.35
vg_ugf_mhz       15.59         25              24.75         16.07             24.27            21.63            17.37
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
pm_deg           67.92         65.29           66.32         68.03             66.42            63.81            67.83
ugf_mhz          22.82         36.49           33.79         23.39             35.27            35.72            23.13
dc_return_db     70.84         72.14           67.97         72.87             70.39            71.39            71.97
cm_pm_deg        91.78         87.35           87.38         92.04             86.45            85.9             92.62
cm_ugf_mhz       18.28         26.73           25.7          18.35             26.4             26.31            18.46
cm_dc_return_db  39.86         39.61           38.98         39.88             39.37            40.01            39.74
vg_pm_deg        72.36         66.67           66.94         73.34             65.32            63.6             75.22
vg_ugf_mhz       21.07         33.57           32.83         21.31             32.93            30.66            22.5
vg_dc_return_db  40.6          42.94           39.92         41.93             41.47            42.32            40.92
===============  ============  ==============  ============  ================  ===============  ===============  ================

mdac1_gain
----------

The table gives every figure that mdac1_gain printed as a bare name and value at each crossing.

====================  ============  ==============  ============  ================  ===============  ===============  ================
Figure                slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
====================  ============  ==============  ============  ================  ===============  ===============  ================
finish                3.301e-06     3.301e-06       3.301e-06     3.301e-06         3.301e-06        3.301e-06        3.301e-06
value                 0.3011        0.3019          0.3016        0.3013            0.3016           0.3014           0.3014
gain_error_a_pct      0.053         0.0984          0.0774        0.0749            0.1118           0.0546           0.0304
gain_error_b_pct      0.0474        0.0926          0.1595        0.0707            0.1064           0.0378           -0.0185
gain_error_pct        0.053         0.0984          0.1595        0.0749            0.1118           0.0546           0.0304
input_gain_error_pct  0.015         0.0273          0.0981        0.0192            0.0353           0.0265           0.0405
dac_step_high_pct     -0.0173       0.0047          0.0338        -0.007            -0.0243          -0.0118          0.0625
dac_step_low_pct      -0.0056       -0.0405         0.0175        -0.0407           -0.0183          -0.0481          -0.0138
dac_step_error_pct    0.0173        0.0405          0.0338        0.0407            0.0243           0.0481           0.0625
stage_error_pct       0.053         0.0984          0.1595        0.0749            0.1118           0.0546           0.0625
error_60ns_pct        0.0879        0.0877          0.0709        0.1118            0.1023           0.0457           0.0568
error_70ns_pct        0.0499        0.1041          0.0821        0.0684            0.1166           0.054            0.0187
error_80ns_pct        0.0467        0.0983          0.0772        0.068             0.1124           0.0563           0.0259
====================  ============  ==============  ============  ================  ===============  ===============  ================

wake_cmfb
---------

The table gives every figure that wake_cmfb printed as a bare name and value at each crossing.

================  ============  ==============  ============  ================  ===============  ===============  ================
Figure            slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
================  ============  ==============  ============  ================  ===============  ===============  ================
wake_code         3             3               3             3                 3                3                3
settled_code      3             3               3             3                 3                3                3
wakeup_error_lsb  0             0               0             0                 0                0                0
cm_error_mv       1.96          1.33            1.77          0.9               0.51             2.56             2.93
cm_worst_stage    6             1               1             1                 1                2                1
================  ============  ==============  ============  ================  ===============  ===============  ================

.. crossings_record.py end
