* Akeril 50-pixel row model

* Each pixel is the Verilog-A model akeril_pixel through the card pixel_model,
* which the deck defines with the parameters of its corner.
.subckt row50_model PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10
+ PD11 PD12 PD13 PD14 PD15 PD16 PD17 PD18 PD19 PD20
+ PD21 PD22 PD23 PD24 PD25 PD26 PD27 PD28 PD29 PD30
+ PD31 PD32 PD33 PD34 PD35 PD36 PD37 PD38 PD39 PD40
+ PD41 PD42 PD43 PD44 PD45 PD46 PD47 PD48 PD49 PD50
+ EDGE1 EDGE2 EDGE3 EDGE4 EDGE5 EDGE6 EDGE7 EDGE8 EDGE9 EDGE10
+ EDGE11 EDGE12 EDGE13 EDGE14 EDGE15 EDGE16 EDGE17 EDGE18 EDGE19 EDGE20
+ EDGE21 EDGE22 EDGE23 EDGE24 EDGE25 EDGE26 EDGE27 EDGE28 EDGE29 EDGE30
+ EDGE31 EDGE32 EDGE33 EDGE34 EDGE35 EDGE36 EDGE37 EDGE38 EDGE39 EDGE40
+ EDGE41 EDGE42 EDGE43 EDGE44 EDGE45 EDGE46 EDGE47 EDGE48 EDGE49 EDGE50
+ TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS

* pixel k's lateral joins h(k) to h(k+1); the chain is open at both ends
npix1 PD1 h1 h2 EDGE1 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix2 PD2 h2 h3 EDGE2 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix3 PD3 h3 h4 EDGE3 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix4 PD4 h4 h5 EDGE4 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix5 PD5 h5 h6 EDGE5 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix6 PD6 h6 h7 EDGE6 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix7 PD7 h7 h8 EDGE7 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix8 PD8 h8 h9 EDGE8 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix9 PD9 h9 h10 EDGE9 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix10 PD10 h10 h11 EDGE10 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix11 PD11 h11 h12 EDGE11 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix12 PD12 h12 h13 EDGE12 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix13 PD13 h13 h14 EDGE13 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix14 PD14 h14 h15 EDGE14 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix15 PD15 h15 h16 EDGE15 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix16 PD16 h16 h17 EDGE16 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix17 PD17 h17 h18 EDGE17 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix18 PD18 h18 h19 EDGE18 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix19 PD19 h19 h20 EDGE19 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix20 PD20 h20 h21 EDGE20 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix21 PD21 h21 h22 EDGE21 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix22 PD22 h22 h23 EDGE22 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix23 PD23 h23 h24 EDGE23 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix24 PD24 h24 h25 EDGE24 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix25 PD25 h25 h26 EDGE25 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix26 PD26 h26 h27 EDGE26 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix27 PD27 h27 h28 EDGE27 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix28 PD28 h28 h29 EDGE28 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix29 PD29 h29 h30 EDGE29 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix30 PD30 h30 h31 EDGE30 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix31 PD31 h31 h32 EDGE31 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix32 PD32 h32 h33 EDGE32 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix33 PD33 h33 h34 EDGE33 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix34 PD34 h34 h35 EDGE34 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix35 PD35 h35 h36 EDGE35 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix36 PD36 h36 h37 EDGE36 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix37 PD37 h37 h38 EDGE37 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix38 PD38 h38 h39 EDGE38 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix39 PD39 h39 h40 EDGE39 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix40 PD40 h40 h41 EDGE40 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix41 PD41 h41 h42 EDGE41 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix42 PD42 h42 h43 EDGE42 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix43 PD43 h43 h44 EDGE43 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix44 PD44 h44 h45 EDGE44 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix45 PD45 h45 h46 EDGE45 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix46 PD46 h46 h47 EDGE46 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix47 PD47 h47 h48 EDGE47 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix48 PD48 h48 h49 EDGE48 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix49 PD49 h49 h50 EDGE49 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
npix50 PD50 h50 h50 EDGE50 TRIM0 TRIM1 TRIM2 TRIM3 RANGE VDD VSS pixel_model
.ends
