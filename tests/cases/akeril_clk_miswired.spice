* Akeril top level

* VDDA is the VDD pin. ngspice renames a node called vdd on an instance line of
* over 100 nodes, where the supply parameter has the same name, so the pixel
* supply carries another name inside the netlists.

.subckt akeril VDDA VSS VDDH IREF_PIX IREF_STIM RANGE CLK RST_N CAL STIM
+ CODE0 CODE1 CODE2 CODE3 CODE4 TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_LOAD
+ TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 BUSY CAL_DONE CAL_FAIL E1 E2
+ PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 
+PD16 PD17 PD18 PD19 PD20 PD21 PD22 PD23 PD24 PD25 PD26 PD27 PD28 PD29 
+PD30 PD31 PD32 PD33 PD34 PD35 PD36 PD37 PD38 PD39 PD40 PD41 PD42 PD43 
+PD44 PD45 PD46 PD47 PD48 PD49 PD50
+ EDGE1 EDGE2 EDGE3 EDGE4 EDGE5 EDGE6 EDGE7 EDGE8 EDGE9 EDGE10 EDGE11 
+EDGE12 EDGE13 EDGE14 EDGE15 EDGE16 EDGE17 EDGE18 EDGE19 EDGE20 EDGE21 
+EDGE22 EDGE23 EDGE24 EDGE25 EDGE26 EDGE27 EDGE28 EDGE29 EDGE30 EDGE31 
+EDGE32 EDGE33 EDGE34 EDGE35 EDGE36 EDGE37 EDGE38 EDGE39 EDGE40 EDGE41 
+EDGE42 EDGE43 EDGE44 EDGE45 EDGE46 EDGE47 EDGE48 EDGE49 EDGE50

* pixel biases
xbias IREF_PIX RANGE vf vg va vb vfl vbl vbh VDDA VSS vfgen

* pixel row
xrow PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 
+PD16 PD17 PD18 PD19 PD20 PD21 PD22 PD23 PD24 PD25 PD26 PD27 PD28 PD29 
+PD30 PD31 PD32 PD33 PD34 PD35 PD36 PD37 PD38 PD39 PD40 PD41 PD42 PD43 
+PD44 PD45 PD46 PD47 PD48 PD49 PD50
+ EDGE1 EDGE2 EDGE3 EDGE4 EDGE5 EDGE6 EDGE7 EDGE8 EDGE9 EDGE10 EDGE11 
+EDGE12 EDGE13 EDGE14 EDGE15 EDGE16 EDGE17 EDGE18 EDGE19 EDGE20 EDGE21 
+EDGE22 EDGE23 EDGE24 EDGE25 EDGE26 EDGE27 EDGE28 EDGE29 EDGE30 EDGE31 
+EDGE32 EDGE33 EDGE34 EDGE35 EDGE36 EDGE37 EDGE38 EDGE39 EDGE40 EDGE41 
+EDGE42 EDGE43 EDGE44 EDGE45 EDGE46 EDGE47 EDGE48 EDGE49 EDGE50
+ trim0 trim1 trim2 trim3 vf vg va vb vfl vbl vbh VDDA VSS row50

* control logic
xctrl RST_N CLK CAL STIM RANGE CODE0 CODE1 CODE2 CODE3 CODE4
+ TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_LOAD
+ EDGE1 EDGE2 EDGE3 EDGE4 EDGE5 EDGE6 EDGE7 EDGE8 EDGE9 EDGE10 EDGE11 
+EDGE12 EDGE13 EDGE14 EDGE15 EDGE16 EDGE17 EDGE18 EDGE19 EDGE20 EDGE21 
+EDGE22 EDGE23 EDGE24 EDGE25 EDGE26 EDGE27 EDGE28 EDGE29 EDGE30 EDGE31 
+EDGE32 EDGE33 EDGE34 EDGE35 EDGE36 EDGE37 EDGE38 EDGE39 EDGE40 EDGE41 
+EDGE42 EDGE43 EDGE44 EDGE45 EDGE46 EDGE47 EDGE48 EDGE49 EDGE50
+ trim0 trim1 trim2 trim3 TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 BUSY CAL_DONE CAL_FAIL
+ en sign unsign short dcode0 dcode1 dcode2 dcode3 dcode4 VDDA VSS ctrl

* stimulator
xstim IREF_STIM dcode0 dcode1 dcode2 dcode3 dcode4 en sign unsign short E1 E2
+ VDDA VDDH VSS stimulator
.ends
