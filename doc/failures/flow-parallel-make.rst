Flow bench failed under make check
==================================

The flow bench passed when signoff was started by hand, and failed in the
whole CI run, where ``make check`` starts sign-off under ``make -k -j``. The
stock flow inherited the caller's MAKEFLAGS with its job server and ran its
steps in parallel, and its floorplan and route SDC targets raced: make found
no rule for ``2_1_floorplan.sdc`` and ``5_1_grt.sdc`` and the flow stopped
after the floorplan. ``flow/run.py`` now drops MAKEFLAGS, MFLAGS, MAKELEVEL
and MAKEOVERRIDES before it starts the flow, and the same script under
``make -k -j4`` routed the design with the figures of the run by hand
(0 violations, 27.556 ns setup and 0.117 ns hold slack, 0.027 mW).
