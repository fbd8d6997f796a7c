* converter.inc   whole converter with supplies, references and logic load

.include ../spice/kunar_subadc.spice
.include ../spice/kunar_flash.spice
.include ../spice/kunar_analog.spice
.include converter_fixture.inc

Xadc vinp vinn vrefp vrefn clk en
+    D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L F1 F2 F3 vdd 0  kunar_analog
