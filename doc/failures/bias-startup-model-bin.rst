Start-up pull-up fell in a bad model bin
========================================

The start-up pull-up was first a single pfet_01v8 of W = 0.42 um and L = 20 um. At ss and -40 C, a plain ngspice run of the deck aborted with a fatal BSIM4 check (Pclm = -0.00102 in that bin). The run made by signoff sim printed figures without the error. The pull-up is now four W = 0.42 um, L = 8 um devices in series, and those load at every corner. The weaker pull-up made the core start later, so the enable figures got worse (see the VCMI overshoot note).
