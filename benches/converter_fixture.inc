* converter_fixture.inc   supplies, references, input and logic loads

Vdd    vdd     0  {vdd}
Vrefp  refp_s  0  1.3
Vrefn  refn_s  0  0.5
Rrefp  refp_s  vrefp  10
Rrefn  refn_s  vrefn  10

Rinp   vinp_src  vinp  50
Rinn   vinn_src  vinn  50

* Logic input load estimate, 5 fF a decision net
Clg_d1h D1H 0 5f
Clg_d1l D1L 0 5f
Clg_d2h D2H 0 5f
Clg_d2l D2L 0 5f
Clg_d3h D3H 0 5f
Clg_d3l D3L 0 5f
Clg_d4h D4H 0 5f
Clg_d4l D4L 0 5f
Clg_d5h D5H 0 5f
Clg_d5l D5L 0 5f
Clg_d6h D6H 0 5f
Clg_d6l D6L 0 5f
Clg_f1  F1  0 5f
Clg_f2  F2  0 5f
Clg_f3  F3  0 5f
