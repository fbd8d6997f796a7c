Extracted signal path misses the 10 MS/s staircase at ss_cold
=============================================================

With every stage and comparator extracted, the 16-level staircase at
10 MS/s with RATE high reads codes 8, 24, 41, 55, 73, 87, 105, 119, 137,
151, 169, 183, 201, 215, 233 and 248 at ss_cold, one code off at every
other level (``signoff sim signoff/kunar.toml adc_dc --corner ss_cold --at
fclk=10e6 --at rate=1``). The error alternates with a period of 32 codes,
which is the pattern of a stage-3 residue that is short of its full value
at the end of the 50 ns amplify phase. Stage 3's output common mode at the
end of amplify also reads 32 mV to 56 mV high there, against 19 mV and less
at 5 MS/s. The schematics read every code exactly (0.001 LSB in the CI run of
commit 668c54e), and the drawn path reads every code exactly at 10 MS/s
at tt and ff_hot and at 5 MS/s at every corner.

The following runs were made, each about 560 s of CPU alone.

===========================================================  =====================
Drawing                                                      Codes at 10 MS/s
===========================================================  =====================
Commit 705cef4, first drawing, OTA3 0.1 pF, one refresh unit  41, 55, 73, ... (1.001 LSB)
Commit 9ae7fb3, OTA3 0.15 pF, two refresh units               41, 55, 73, ... (1.001 LSB)
Commit 4821636, OTA3 0.125 pF, CMC loads 7 % narrower         41, 55, 73, ... (1.001 LSB)
Commit ac669a1 (CI run), OTA2's CMC loads 14 % wider          41, 55, ..., 167, 231, 249 (1.933 LSB)
===========================================================  =====================

The Miller capacitor of OTA3 moved no code between 0.1 pF and 0.15 pF, so
the slower settling that it brings is not the cause, and neither is the
second refresh unit. The cause is not found. A faster OTA3 (more first- and
second-stage current, for which the power budget leaves room) and a look
at the stage-3 sub-ADC's decision against the start of amplify at ss_cold
are the next steps. The row is listed in ``signoff/pending``.
