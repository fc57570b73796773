* =============================================================================
* model_surroundings.spice    ideal detector and load for the model
* =============================================================================

* The harness's pins with no noise of their own at Y or Z: an ideal
* reference, the detector capacitor alone and a 6 pF load.
.subckt surroundings Y Z G1SRC G0SRC G1 G0 VREF F1 F2 cdet=320p
Rg1   G1SRC G1   100
Rg0   G0SRC G0   100
Vref  VREF  0    0.5
Rf1   F1    0    1meg
Rf2   F2    0    1meg
Cdet  Y     0    {cdet}
Cl    Z     0    6p
.ends surroundings
