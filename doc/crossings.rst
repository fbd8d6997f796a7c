======================
KUNAR corner crossings
======================

The converter is signed off at three locked corners: tt, ss_cold (ss, 1.7 V,
-40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors
and capacitors low). The ranges of the specification also allow the crossings
below, where one condition sits at the opposite extreme. Each block's shortest
bench was run once at each of them, outside CI. Every figure in this document
comes from the schematic.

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

The following table gives the bench run for each block. The clock generator,
comparator and ladder benches have no row in ``signoff/kunar.toml`` yet, so
``records/crossings.toml`` declares them and holds the block targets of the
plan as stretch rows, which are printed and gate nothing. The whole converter
is run on ``wake_cmfb`` at ``cmfb_level = 0``, its shortest bench that
resolves codes. The mdac1_gain and wake_cmfb benches also hold the bias block,
clock generator, ladder and comparators, so those blocks were run with their
real loads as well.

=================  ============  ===============================  ===========
Block              Bench         Deck                             Deck commit
=================  ============  ===============================  ===========
kunar_bias         bias_startup  ``benches/bias_startup.sp``      99f8248
kunar_clockgen     clockgen      ``benches/clockgen.sp``          a693bec
kunar_refladder    refladder     ``benches/refladder.sp``         87370c4
kunar_comparator   comparator    ``benches/comparator.sp``        87370c4
kunar_ota1         ota1_loop     ``benches/ota1_loop.sp``         2769c42
kunar_ota2         ota2_loop     ``benches/ota2_loop.sp``         2769c42
kunar_ota3         ota3_loop     ``benches/ota3_loop.sp``         2769c42
kunar_mdac1        mdac1_gain    ``benches/mdac1_gain.sp``        11f404e
whole converter    wake_cmfb     ``benches/wake_cmfb.sp``         c4b644c
=================  ============  ===============================  ===========

The cells were those of commit c7a31b2 (kunar_bias 423bd03, kunar_clockgen,
kunar_refladder and kunar_comparator 072796d, the OTAs and MDACs 2769c42).

3. Results
==========

Every row of ``signoff/kunar.toml`` that these benches judge is met at all
seven crossings. The smallest margins are OTA3's differential phase margin,
63.7 deg at ss_passives_low against at least 60 deg, and the wake-up common
mode, 7.95 mV at ss_passives_low against at most 10 mV. The stage-1 gain error
is largest at ss_passives_low too, 0.170 % against at most 0.4 %. The plan's
targets for the clock generator, comparator and ladder are met everywhere. The
shorter non-overlap gap is 1.685 ns at fast_cold_high against at least 1 ns,
and the ladder's threshold kickback is 8.4 mV at ss_passives_low against the
10 mV budget. No cell was changed.

The plan's 40 uA budget for the bias block is exceeded at fast_hot_low
(51.6 uA) and at tt_passives_low (46.7 uA). This is not a crossing effect. The
constant-gm reference sets its current by its res_high_po resistor, so the
current grows as the resistors fall and as the temperature rises, and the
locked ff_hot corner itself draws 53.4 uA at 85 C (``signoff sim
signoff/kunar.toml bias_startup --corner tt,ss_cold,ff_hot``, 38.7 uA at tt,
27 C). The budget is a typical figure, and the specification limits power at
typical only, where the power row is met.

The table below gives the CPU time of ``make crossings``, from
``/usr/bin/time`` around each run, with eight runs sharing the machine.

================  =============  ===========
Bench             CPU a run      Seven runs
================  =============  ===========
bias_startup      7 s            46 s
clockgen          120 s          843 s
refladder         106 s          744 s
comparator        90 s           629 s
ota1_loop         2 s            17 s
ota2_loop         2 s            17 s
ota3_loop         3 s            18 s
mdac1_gain        60 s           419 s
wake_cmfb         394 s          2756 s
total             784 s          91.5 min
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

==============================  ===============  ============  ==============  ==================  ================  ==================  ===============  ================
Row                             Limit            slow_hot_low  fast_cold_high  fast_hot_low        tt_passives_high  tt_passives_low     ss_passives_low  ff_passives_high
==============================  ===============  ============  ==============  ==================  ================  ==================  ===============  ================
bias_enable                     at most 1 %      0.07614       0.1745          0.0002708           0.02461           0.01825             0.002271         0.027
bias_power_on                   at most 1 %      0             0               0                   0                 0                   0                0
bias_current_target             at most 40 uA    37.81         39.26           **51.58** (missed)  33.31             **46.72** (missed)  38.24            38.29
clockgen_gap_min_target         at least 1 ns    3.007         1.685           2.23                2.278             2.278               2.972            1.846
clockgen_gap_max_target         at most 4 ns     3.007         1.685           2.23                2.278             2.278               2.973            1.847
clockgen_lead_target            at least 0.3 ns  1.181         0.629           0.877               0.884             0.884               1.155            0.726
clockgen_amplify_window_target  at least 92 ns   96.95         98.29           97.75               97.72             97.72               97.02            98.14
clockgen_latch_skew_target      at most 1 ns     0.125         0.072           0.074               0.101             0.101               0.194            0.051
clockgen_current_target         at most 100 uA   54.06         60.19           54.16               57.15             57.15               53.68            60.72
refladder_settle_target         at most 10 mV    1.829         0.2793          0.4219              1.672             0.3217              0.234            2.172
refladder_kickback_target       at most 10 mV    6.698         8.161           8.02                6.776             8.067               8.415            6.72
comparator_delay_target         at most 3 ns     0.7597        0.4449          0.5359              0.5929            0.5929              0.8587           0.4458
comparator_decision_target      at most 0        0             0               0                   0                 0                   0                0
ota1_phase_margin               at least 60 deg  77.18         72.51           72.06               77.44             73.23               73.47            75.86
ota1_cm_phase_margin            at least 45 deg  72.8          64.99           65.47               72.44             64.68               65.96            72.62
ota2_phase_margin               at least 60 deg  75.22         70.14           69.96               75.41             71.09               70.57            73.87
ota2_cm_phase_margin            at least 45 deg  87.01         79.25           79.82               86.33             79.15               81.01            86.24
ota3_phase_margin               at least 60 deg  68.33         64.99           64.36               69.33             65.17               63.67            68.13
ota3_cm_phase_margin            at least 45 deg  91.02         86.98           87.16               91.37             86.12               85.64            91.78
stage1_gain_error               at most 0.4 %    0.0549        0.11            0.008               0.0607            0.056               0.1704           0.107
wake_cmfb_code                  at most 1 LSB    0             0               0                   0                 0                   0                0
wake_cmfb_common_mode           at most 10 mV    5.79          2.89            6.38                5.74              7.23                7.95             4.77
==============================  ===============  ============  ==============  ==================  ================  ==================  ===============  ================

bias_startup
------------

The table gives every figure that bias_startup printed as a bare name and value at each crossing.

======================  ============  ==============  ============  ================  ===============  ===============  ================
Figure                  slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
======================  ============  ==============  ============  ================  ===============  ===============  ================
ie_at1                  4.877e-06     5.075e-06       6.647e-06     4.296e-06         6.023e-06        4.932e-06        4.942e-06
ie_at2                  4.877e-06     5.075e-06       6.647e-06     4.296e-06         6.023e-06        4.932e-06        4.942e-06
ie_at3                  4.877e-06     5.075e-06       6.647e-06     4.296e-06         6.023e-06        4.932e-06        4.942e-06
ie_at4                  4.877e-06     5.075e-06       6.647e-06     4.296e-06         6.023e-06        4.932e-06        4.942e-06
ie_at5                  4.877e-06     5.075e-06       6.647e-06     4.296e-06         6.023e-06        4.932e-06        4.942e-06
ie_at6                  4.877e-06     5.075e-06       6.647e-06     4.296e-06         6.023e-06        4.932e-06        4.942e-06
ve_at                   0.3639        0.3901          0.3703        0.3984            0.3608           0.1726           0.5928
ip_at1                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at2                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at3                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at4                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at5                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
ip_at6                  4.873e-06     5.066e-06       6.647e-06     4.295e-06         6.022e-06        4.932e-06        4.94e-06
vp_at                   0.3654        0.3903          0.3704        0.4001            0.3609           0.1736           0.5936
enable_error_pct        0.07614       0.1745          0.0002708     0.02461           0.01825          0.002271         0.027
power_on_error_pct      0             0               0             0                 0                0                0
ib_ua                   4.873         5.066           6.647         4.295             6.022            4.932            4.94
vcmi_v                  0.3654        0.3903          0.3704        0.4001            0.3609           0.1736           0.5936
vcmi_error_mv           1.56          0.2366          0.0488        1.691             0.0898           1.028            0.8159
vcmi_overshoot_mv       0.0026        0.0024          0.0053        0.0031            0.0009           0.0006           0
vcmi_power_on_error_mv  0             0               0             0                 0                0                0
vcmi_target_error_mv    11.06         -7.623          -23.27        17.52             -21.75           11.33            -0.0434
vcmi_bulk_vdd_error_mv  83.03         58.94           50.1          87                47.73            76.26            73.32
supply_current_ua       37.81         39.26           51.58         33.31             46.72            38.24            38.29
powerdown_current_ua    0.0002216     7.327e-05       0.0007515     7.866e-05         7.866e-05        6.099e-05        0.0008765
======================  ============  ==============  ============  ================  ===============  ===============  ================

clockgen
--------

The table gives every figure that clockgen printed as a bare name and value at each crossing.

=========================  ============  ==============  ============  ================  ===============  ===============  ================
Figure                     slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
=========================  ============  ==============  ============  ================  ===============  ===============  ================
p2f                        1.052e-06     1.051e-06       1.052e-06     1.052e-06         1.052e-06        1.052e-06        1.052e-06
p2ef                       1.051e-06     1.051e-06       1.051e-06     1.051e-06         1.051e-06        1.051e-06        1.051e-06
p1r                        1.055e-06     1.053e-06       1.054e-06     1.054e-06         1.054e-06        1.055e-06        1.053e-06
p1er                       1.055e-06     1.053e-06       1.054e-06     1.054e-06         1.054e-06        1.055e-06        1.053e-06
p1ef                       1.151e-06     1.151e-06       1.151e-06     1.151e-06         1.151e-06        1.151e-06        1.151e-06
p1f                        1.152e-06     1.151e-06       1.152e-06     1.152e-06         1.152e-06        1.152e-06        1.152e-06
p2r                        1.155e-06     1.153e-06       1.154e-06     1.154e-06         1.154e-06        1.155e-06        1.153e-06
p2er                       1.155e-06     1.153e-06       1.154e-06     1.154e-06         1.154e-06        1.155e-06        1.153e-06
p2f2                       1.252e-06     1.251e-06       1.252e-06     1.252e-06         1.252e-06        1.252e-06        1.252e-06
ckor                       1.151e-06     1.151e-06       1.151e-06     1.151e-06         1.151e-06        1.151e-06        1.151e-06
ckof                       1.055e-06     1.053e-06       1.054e-06     1.054e-06         1.054e-06        1.055e-06        1.053e-06
cker                       1.051e-06     1.051e-06       1.051e-06     1.051e-06         1.051e-06        1.051e-06        1.051e-06
ckef                       1.155e-06     1.153e-06       1.154e-06     1.154e-06         1.154e-06        1.155e-06        1.153e-06
vdd_v                      0.85          0.95            0.85          0.9               0.9              0.85             0.95
enr                        1.303e-07     1.303e-07       1.303e-07     1.303e-07         1.303e-07        1.303e-07        1.303e-07
pref                       6.513e-07     6.509e-07       6.51e-07      6.511e-07         6.511e-07        6.513e-07        6.509e-07
gap_min_ns                 3.007         1.685           2.23          2.278             2.278            2.972            1.846
gap_max_ns                 3.007         1.685           2.23          2.278             2.278            2.973            1.847
lead_min_ns                1.181         0.629           0.877         0.884             0.884            1.155            0.726
lead_max_ns                1.181         0.629           0.877         0.885             0.885            1.156            0.727
early_rise_skew_ns         0.245         0.147           0.184         0.191             0.191            0.238            0.159
high_min_ns                96.95         98.29           97.75         97.72             97.72            97.02            98.14
cko_skew_ns                0.125         0.072           0.074         0.101             0.101            0.194            0.051
cko_fall_skew_ns           0.104         0.08            0.075         0.096             0.096            0.17             0.057
edge_max_ns                0.86          0.5825          0.6801        0.7178            0.7178           0.9555           0.586
pre_width_ns               521.1         520.6           520.8         520.8             520.8            521              520.7
current_ua                 54.06         60.19           54.16         57.15             57.15            53.68            60.72
disabled_high_max_v        2.925e-06     3.055e-06       3.257e-06     3.173e-06         3.173e-06        2.964e-06        3.507e-06
disabled_complement_min_v  1.7           1.9             1.7           1.8               1.8              1.7              1.9
disabled_current_ua        0.3617        0.4061          0.4119        0.3841            0.3841           0.338            0.4887
=========================  ============  ==============  ============  ================  ===============  ===============  ================

refladder
---------

The table gives every figure that refladder printed as a bare name and value at each crossing.

=================  ============  ==============  ============  ================  ===============  ===============  ================
Figure             slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
=================  ============  ==============  ============  ================  ===============  ===============  ================
supply             1.7           1.9             1.7           1.8               1.8              1.7              1.9
tper               2e-07         2e-07           2e-07         2e-07             2e-07            2e-07            2e-07
f07                0.7003        0.6999          0.6999        0.7003            0.6998           0.6997           0.7005
f08                0.8003        0.7997          0.7998        0.8003            0.7996           0.7995           0.8006
f09                0.9001        0.8996          0.8996        0.9002            0.8994           0.8993           0.9005
f10                0.9999        0.9993          0.9993        1                 0.9991           0.999            1
f11                1.099         1.099           1.099         1.1               1.099            1.099            1.1
ten                5.026e-08     5.024e-08       5.026e-08     5.025e-08         5.025e-08        5.026e-08        5.024e-08
s07                0.699         0.6997          0.6996        0.6992            0.6996           0.6996           0.699
s08                0.7986        0.7995          0.7994        0.7988            0.7993           0.7993           0.7986
s09                0.8983        0.8993          0.8991        0.8985            0.8991           0.899            0.8983
s10                0.9982        0.9991          0.9989        0.9984            0.9988           0.9987           0.9982
s11                1.098         1.099           1.099         1.098             1.099            1.098            1.098
tin                2.076e-07     1.39e-07        1.448e-07     2.047e-07         1.402e-07        1.363e-07        2.132e-07
p07                0.7003        0.6999          0.6999        0.7003            0.6998           0.6997           0.7005
p08                0.8003        0.7997          0.7998        0.8003            0.7996           0.7995           0.8006
p09                0.9001        0.8996          0.8996        0.9002            0.8994           0.8993           0.9005
p10                0.9999        0.9993          0.9993        1                 0.9991           0.999            1
p11                1.099         1.099           1.099         1.1               1.099            1.099            1.1
kafter             0.009485      0.008938        0.01038       0.009209          0.009274         0.007826         0.01046
knext              0.001537      0.0003767       0.0005356     0.001462          0.0004085        0.0002956        0.001839
kpair              0.006698      0.008161        0.00802       0.006776          0.008067         0.008415         0.00672
settle_error_mv    1.829         0.2793          0.4219        1.672             0.3217           0.234            2.172
settle_ns          157.3         88.72           94.49         154.4             89.92            86.01            163
tap_error_mv       0.596         0.936           1.02          0.446             1.187            1.359            0.5515
kick_mv            20.01         28.28           25.49         21.05             25.7             27.2             21.43
kick_5ns_mv        9.485         8.938           10.38         9.209             9.274            7.826            10.46
kick_next_edge_mv  1.537         0.3767          0.5356        1.462             0.4085           0.2956           1.839
threshold_kick_mv  6.698         8.161           8.02          6.776             8.067            8.415            6.72
ladder_ua          8.636         11.84           11.16         8.778             11.7             12.22            8.37
ladder_kohm        92.43         67.41           71.53         90.96             68.21            65.31            95.4
powerdown_na       65.32         4.581           6.713         61.4              5.03             3.825            72.59
=================  ============  ==============  ============  ================  ===============  ===============  ================

comparator
----------

The table gives every figure that comparator printed as a bare name and value at each crossing.

==================  ============  ==============  ============  ================  ===============  ===============  ================
Figure              slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
==================  ============  ==============  ============  ================  ===============  ===============  ================
supply              1.7           1.9             1.7           1.8               1.8              1.7              1.9
tper                2e-07         2e-07           2e-07         2e-07             2e-07            2e-07            2e-07
late                1.7           1.9             1.7           1.8               1.8              1.7              1.9
delay_ns            0.7597        0.4449          0.5359        0.5929            0.5929           0.8587           0.4458
delay_5mv_ns        0.6791        0.3972          0.4892        0.5315            0.5315           0.7142           0.4082
decision_errors     0             0               0             0                 0                0                0
cin_reset_ff        1.29          0.08335         1.167         0.6221            0.6221           0.03075          1.156
cin_latched_ff      8.621         8.976           8.797         8.787             8.787            8.806            8.797
kickback_fc         -4.121        -4.008          -4.464        -4.084            -4.084           -3.517           -4.616
current_ua          0.4599        0.4457          0.4505        0.4546            0.4546           0.415            0.5091
energy_fj           156.4         169.4           153.2         163.7             163.7            141.1            193.5
reset_current_na    10.16         6.289           9.136         8.494             8.494            7.439            8.934
latched_current_na  0.556         0.09121         5.204         0.208             0.208            0.02417          6.489
==================  ============  ==============  ============  ================  ===============  ===============  ================

ota1_loop
---------

The table gives every figure that ota1_loop printed as a bare name and value at each crossing.

===============  ============  ==============  ============  ================  ===============  ===============  ================
Figure           slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
===============  ============  ==============  ============  ================  ===============  ===============  ================
pm_deg           77.18         72.51           72.06         77.44             73.23            73.47            75.86
ugf_mhz          27.68         43.58           33.32         30.89             37.49            44.09            27.46
dc_return_db     72.61         74.27           71.25         74.37             73.05            73.24            74.02
cm_pm_deg        72.8          64.99           65.47         72.44             64.68            65.96            72.62
cm_ugf_mhz       12.97         19.11           15.58         14.71             16.38            17.01            14.22
cm_dc_return_db  51.5          45.55           48.35         47.55             47.55            47.76            49.82
===============  ============  ==============  ============  ================  ===============  ===============  ================

ota2_loop
---------

The table gives every figure that ota2_loop printed as a bare name and value at each crossing.

===============  ============  ==============  ============  ================  ===============  ===============  ================
Figure           slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
===============  ============  ==============  ============  ================  ===============  ===============  ================
pm_deg           75.22         70.14           69.96         75.41             71.09            70.57            73.87
ugf_mhz          26.98         42.77           32.74         30.11             36.81            43.24            26.79
dc_return_db     72.57         74.18           71.15         74.34             72.95            73.13            74
cm_pm_deg        87.01         79.25           79.82         86.33             79.15            81.01            86.24
cm_ugf_mhz       15.73         23.44           18.96         17.86             20.08            20.93            17.11
cm_dc_return_db  50.68         45.14           47.61         47.07             46.99            47.29            49.09
===============  ============  ==============  ============  ================  ===============  ===============  ================

ota3_loop
---------

The table gives every figure that ota3_loop printed as a bare name and value at each crossing.

===============  ============  ==============  ============  ================  ===============  ===============  ================
Figure           slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
===============  ============  ==============  ============  ================  ===============  ===============  ================
pm_deg           68.33         64.99           64.36         69.33             65.17            63.67            68.13
ugf_mhz          22.93         36.23           27.91         25.65             31.23            36.27            22.93
dc_return_db     71.26         72.58           69.58         72.88             71.45            71.71            72.36
cm_pm_deg        91.02         86.98           87.16         91.37             86.12            85.64            91.78
cm_ugf_mhz       18.36         26.1            20.5          20.27             22.81            26.3             18.29
cm_dc_return_db  43.28         41.05           43.1          41.95             41.82            40.8             44.2
===============  ============  ==============  ============  ================  ===============  ===============  ================

mdac1_gain
----------

The table gives every figure that mdac1_gain printed as a bare name and value at each crossing.

================  ============  ==============  ============  ================  ===============  ===============  ================
Figure            slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
================  ============  ==============  ============  ================  ===============  ===============  ================
vin9              0.78          0.78            0.7801        0.7804            0.7798           0.7797           0.7796
vin10             -0.78         -0.78           -0.7801       -0.7804           -0.7803          -0.7797          -0.7798
vin11             0.78          0.78            0.7801        0.7801            0.78             0.7797           0.7796
vin12             -0.78         -0.78           -0.7801       -0.7801           -0.7804          -0.7797          -0.7802
t9                1.901e-06     1.901e-06       1.901e-06     1.901e-06         1.901e-06        1.901e-06        1.901e-06
t10               2.101e-06     2.101e-06       2.101e-06     2.101e-06         2.101e-06        2.101e-06        2.101e-06
t11               2.301e-06     2.301e-06       2.301e-06     2.301e-06         2.301e-06        2.301e-06        2.301e-06
t12               2.501e-06     2.501e-06       2.501e-06     2.501e-06         2.501e-06        2.501e-06        2.501e-06
r9                0.7604        0.761           0.7602        0.7606            0.7605           0.7607           0.7603
r10               -0.7604       -0.7606         -0.7602       -0.7605           -0.7606          -0.7607          -0.7603
r11               0.7604        0.7607          0.7602        0.7606            0.7606           0.7607           0.7603
r12               -0.7604       -0.7607         -0.7602       -0.7606           -0.7605          -0.7607          -0.7603
d9h               1.7           1.9             1.7           1.8               1.8              1.7              1.9
d9l               1.7           1.9             1.7           1.8               1.8              1.7              1.9
d10h              1.677e-06     5.623e-07       1.085e-06     8.878e-07         4.87e-07         -1.147e-07       6.597e-07
d10l              1.812e-06     3.884e-07       1.032e-06     5.493e-07         4.744e-07        -1.324e-07       5.298e-07
r9_60             0.7598        0.7601          0.76          0.7599            0.7601           0.7601           0.7599
r10_60            -0.7598       -0.7601         -0.76         -0.7599           -0.7601          -0.7601          -0.7599
r9_70             0.7599        0.7601          0.76          0.76              0.7601           0.7601           0.76
r10_70            -0.7599       -0.7601         -0.76         -0.76             -0.7601          -0.7601          -0.76
r9_80             0.76          0.7601          0.7599        0.7601            0.7601           0.7601           0.76
r10_80            -0.76         -0.7601         -0.7599       -0.7601           -0.7601          -0.7601          -0.76
gain_error_a_pct  -0.0549       -0.11           0.0005        0.0363            -0.056           -0.1704          -0.107
gain_error_b_pct  -0.0549       -0.0994         -0.008        -0.0607           -0.0165          -0.1703          -0.0627
gain_error_pct    0.0549        0.11            0.008         0.0607            0.056            0.1704           0.107
error_60ns_pct    0.0228        -0.0228         0.0233        0.1169            -0.0014          -0.091           -0.0544
error_70ns_pct    0.0109        -0.0234         0.0266        0.107             -0.0005          -0.096           -0.0639
error_80ns_pct    0.0018        -0.0188         0.0314        0.0996            0.0055           -0.0949          -0.0679
================  ============  ==============  ============  ================  ===============  ===============  ================

wake_cmfb
---------

The table gives every figure that wake_cmfb printed as a bare name and value at each crossing.

================  ============  ==============  ============  ================  ===============  ===============  ================
Figure            slow_hot_low  fast_cold_high  fast_hot_low  tt_passives_high  tt_passives_low  ss_passives_low  ff_passives_high
================  ============  ==============  ============  ================  ===============  ===============  ================
wake_code         180           180             180           180               180              180              180
settled_code      180           180             180           180               180              180              180
wakeup_error_lsb  0             0               0             0                 0                0                0
cm_error_mv       5.79          2.89            6.38          5.74              7.23             7.95             4.77
cm_worst_stage    1             1               2             1                 1                1                1
================  ============  ==============  ============  ================  ===============  ===============  ================

.. crossings_record.py end
