KUNAR stage-1 residue gain error and DAC step

.include stage1_fixture.inc

* input changes 20 ns after each sampling edge
.param tin = 20n
.csparam period = {1/fclk}
.csparam shift = 0
.include stage_gain_input.inc

.control
set num_threads=1
save v(vinp) v(vinn) v(r1p) v(r1n) v(p2e) v(d1h) v(d1l) v(vrefp) v(vrefn)
tran 0.5n 3.35u
let vind = v(vinp) - v(vinn)
let residue = v(r1p) - v(r1n)
let vrefd = v(vrefp) - v(vrefn)
let amplify = v(p2e)
let dh = v(d1h)
let dl = v(d1l)
.endc
.include stage_gain_control.inc
.end
