KUNAR stage-1 input-referred offset at zero input

.include stage1_fixture.inc

Vinp vinp_src 0 0.9
Vinn vinn_src 0 0.9

.control
set num_threads=1
save v(r1p) v(r1n) v(p2e) v(d1h) v(d1l)
tran 0.1n 2.0u
let residue = v(r1p) - v(r1n)

* Residue of sample 9 at the end of its amplify phase, d = 0, gain 2
meas tran t9  when v(p2e)=0.9 fall=1 td=1850n
meas tran r9  find residue at=$&t9
meas tran d9h find v(d1h) at=1850n
meas tran d9l find v(d1l) at=1850n
let offset_mv = r9/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
