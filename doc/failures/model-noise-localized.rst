Model noise lost to Verilator's localize pass
=============================================

With the figures of an ideal converter and 5 mV rms on stage 1's output, the
model read 49.495 dB for every seed, exactly as with no noise, where the
closed form gives 44.77 dB. The noise term of ``kunar_model_stage`` drew from
``gaussian(state)``, whose generator state was an ``inout`` argument. In
the C++ that Verilator 5.046 wrote, the state was a local of the latch
process, set to zero on every clock edge, and another local of the initial
block. Its localize pass had taken the state for a variable that each
function writes before it reads, which fits an ``inout`` actual taken as
written only; moving the call into a statement of its own did not change it.
A zero xorshift state stays zero, so every draw was exactly 0. A build with
``-O0``, or with ``-fno-localize`` alone, keeps the state in the model and
adds the noise.

The package now steps the generator with two pure functions, ``next_state``
and ``unit_interval``, and the stage and flash assign the state in plain
statements, so the read is seen. The sequence of draws is the old one: the
same figures with noise and offsets on give the same 4096 codes from the
mended model under ``scripts/model_run.py``'s build as from the old model
under ``-O0`` (44.713 dB). ``tests/test_model_noise.py`` holds the noise
against the closed form within 0.3 dB, checks that the codes follow the seed,
and compares the codes with a Python reckoning of the stage equations.
