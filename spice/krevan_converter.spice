.include krevan_stage.spice
.include scaled_stage.spice
.include flash.spice

* Stage 1 with its replica, which biases the whole chain through vbn and vbp
.subckt krevan_converter vinp vinn d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l d7h d7l d8h d8l d9h d9l d10h d10l f1 f2 f3 f4 f5 f6 f7
+ vrefp vrefn vcm ibias phi1 phi1e phi2 phi2e vdd vss

* STAGE 1
x1 vinp vinn v1p v1n d1h d1l vrefp vrefn vcm ibias vbn vbp phi1 phi1e phi2 vdd vss krevan_stage

* STAGES 2 TO 10
* Even stages track in phi2, sample on phi2e and amplify in phi1; odd stages run as stage 1
x2 v1p v1n v2p v2n d2h d2l vrefp vrefn vcm vbn vbp phi2 phi2e phi1 vdd vss scaled_stage scale=0.5
x3 v2p v2n v3p v3n d3h d3l vrefp vrefn vcm vbn vbp phi1 phi1e phi2 vdd vss scaled_stage scale=0.25
x4 v3p v3n v4p v4n d4h d4l vrefp vrefn vcm vbn vbp phi2 phi2e phi1 vdd vss scaled_stage scale=0.25
x5 v4p v4n v5p v5n d5h d5l vrefp vrefn vcm vbn vbp phi1 phi1e phi2 vdd vss scaled_stage scale=0.25
x6 v5p v5n v6p v6n d6h d6l vrefp vrefn vcm vbn vbp phi2 phi2e phi1 vdd vss scaled_stage scale=0.25
x7 v6p v6n v7p v7n d7h d7l vrefp vrefn vcm vbn vbp phi1 phi1e phi2 vdd vss scaled_stage scale=0.25
x8 v7p v7n v8p v8n d8h d8l vrefp vrefn vcm vbn vbp phi2 phi2e phi1 vdd vss scaled_stage scale=0.25
x9 v8p v8n v9p v9n d9h d9l vrefp vrefn vcm vbn vbp phi1 phi1e phi2 vdd vss scaled_stage scale=0.25
x10 v9p v9n v10p v10n d10h d10l vrefp vrefn vcm vbn vbp phi2 phi2e phi1 vdd vss scaled_stage scale=0.25

* FLASH
* stage 10 amplifies in phi1, so the flash decides when phi1e falls
xflash v10p v10n vrefp vrefn vcm phi1e f1 f2 f3 f4 f5 f6 f7 vdd vss flash
.ends krevan_converter
