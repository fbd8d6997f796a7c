KUNAR stage-1 residue gain error, full-scale residues of both signs

.include stage1_fixture.inc

* +/-0.78 V differential, reversed every sample, 20 ns after each sampling edge
Vinp vinp_src 0 pulse(0.51 1.29 20n 0.5n 0.5n {1/fclk-0.5n} {2/fclk})
Vinn vinn_src 0 pulse(1.29 0.51 20n 0.5n 0.5n {1/fclk-0.5n} {2/fclk})

.control
set num_threads=1
save v(vinp) v(vinn) v(r1p) v(r1n) v(p2e) v(d1h) v(d1l)
tran 0.5n 2.7u
let vind = v(vinp) - v(vinn)
let residue = v(r1p) - v(r1n)

* Samples 9 (+0.78 V) and 10 (-0.78 V), 11 and 12, each after a reversal
meas tran vin9  find vind at=1799n
meas tran vin10 find vind at=1999n
meas tran vin11 find vind at=2199n
meas tran vin12 find vind at=2399n
meas tran t9  when v(p2e)=0.9 fall=1 td=1850n
meas tran t10 when v(p2e)=0.9 fall=1 td=2050n
meas tran t11 when v(p2e)=0.9 fall=1 td=2250n
meas tran t12 when v(p2e)=0.9 fall=1 td=2450n
meas tran r9  find residue at=$&t9
meas tran r10 find residue at=$&t10
meas tran r11 find residue at=$&t11
meas tran r12 find residue at=$&t12

* Decisions of the two samples, +1 then -1
meas tran d9h  find v(d1h) at=1850n
meas tran d9l  find v(d1l) at=1850n
meas tran d10h find v(d1h) at=2050n
meas tran d10l find v(d1l) at=2050n

* Residues partway into amplify, samples 9 and 10
meas tran r9_60  find residue at=1860n
meas tran r10_60 find residue at=2060n
meas tran r9_70  find residue at=1870n
meas tran r10_70 find residue at=2070n
meas tran r9_80  find residue at=1880n
meas tran r10_80 find residue at=2080n

echo "vin9 = $&vin9"     >  residues.txt
echo "vin10 = $&vin10"   >> residues.txt
echo "vin11 = $&vin11"   >> residues.txt
echo "vin12 = $&vin12"   >> residues.txt
echo "r9 = $&r9"         >> residues.txt
echo "r10 = $&r10"       >> residues.txt
echo "r11 = $&r11"       >> residues.txt
echo "r12 = $&r12"       >> residues.txt
echo "r9_60 = $&r9_60"   >> residues.txt
echo "r10_60 = $&r10_60" >> residues.txt
echo "r9_70 = $&r9_70"   >> residues.txt
echo "r10_70 = $&r10_70" >> residues.txt
echo "r9_80 = $&r9_80"   >> residues.txt
echo "r10_80 = $&r10_80" >> residues.txt
echo "d9h = $&d9h"       >> residues.txt
echo "d9l = $&d9l"       >> residues.txt
echo "d10h = $&d10h"     >> residues.txt
echo "d10l = $&d10l"     >> residues.txt
.endc
.end
