Stage-3 capacitor ratio across corners
======================================

kunar_mdac3 took its Cf from one 5.44 um MIM unit and each Cs half from a
3.80 um half unit. The two sizes hold the same area per femtofarad but not the
same edge, and the kit's edge capacitance per micrometre moves with the
corner far more than its area capacitance, so Cs/Cf was about 0.984 at ff_hot
and 1.012 at ss_cold. Every stage-3 decision then moved the residue by up to
1.6 % of Vref. The full-scale pair of a gain bench cannot see this, because a
+1 and a -1 decision at +/-0.78 V differ in the plates' charge by only 0.02 V.

mdac3_gain reads the DAC step across each sub-ADC threshold. On the schematic
with the old array (signoff sim, branch gain, commit f73e540 with the array of
c2ca504) it gave the following figures.

============  ==================  ===============  =================
Corner        Input gain error    DAC step error   Full-scale pair
============  ==================  ===============  =================
ss_cold       -0.644 %            1.248 %          0.000 %
ff_hot        +0.827 %            1.623 %          0.021 %
============  ==================  ===============  =================

Cf is now two half units in parallel, the unit of the Cs halves, so every
plate of the array has the same edge per unit of area. The same bench on
commit f73e540 reads a DAC step error of 0.036 % at tt, 0.029 % at ss_cold
and 0.060 % at ff_hot, and stage3_gain_error (at most 1.6 %) holds with
0.060 % at its worst. Stages 1 and 2 were already built from one unit size.
