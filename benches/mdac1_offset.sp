KUNAR stage-1 input-referred offset at zero input

.include stage1_fixture.inc

Vinp vinp_src 0 0.9
Vinn vinn_src 0 0.9

.control
set num_threads=1
save v(r1p) v(r1n) v(p2e) v(d1h) v(d1l)
tran 0.5n 1.4u 0 5n
let residue = v(r1p) - v(r1n)

* Residue of sample 6 at the end of its amplify phase, d = 0, gain 2
meas tran t6  when v(p2e)=0.9 fall=1 td=1250n
meas tran r6  find residue at=$&t6
meas tran d6h find v(d1h) at=1250n
meas tran d6l find v(d1l) at=1250n
let offset_mv = r6/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
