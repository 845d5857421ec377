* Photodiode bench model

* Junction capacitance, dark current and forward clamp. The photocurrent itself is a source in each deck,
* so that a deck can step or modulate it. Dark current is 10 pA at 85 C and halves every 10 C.
.subckt photodiode pd vss
Cjunction pd vss 1p
Bdark pd vss I = 10p*pow(2, (temper - 85)/10)
* Forward clamp below vss. Its saturation current is kept tiny, because a kit junction of useful size
* leaks 60 pA at 27 C and 240 pA at 85 C in reverse, which would swamp the specified dark current.
Dclamp vss pd clamp_junction
.model clamp_junction d is=1e-18 n=1
* ngspice puts its gmin across every diode, 0.4 to 0.7 pA at the 0.4 to 0.7 V that pd sits at. Bgmin
* returns that current at the default gmin of 1e-12 S, which no configuration changes. A behavioural
* clamp without the diode left the operating points of some mismatch samples unconverged.
Bgmin vss pd I = 1e-12 * v(pd, vss)
.ends photodiode

* Shot noise of the photocurrent and dark current for .noise
* The diode carries the same DC current as the photodiode, so its own 2qI noise is the shot noise at any
* temperature. The 1 F capacitor shorts the diode for AC, its noise current flows through Vsense, and Fcopy puts
* it into pd. Icancel removes the DC part of the copy, so the branch adds noise and nothing else.
.subckt photodiode_shot pd vss params: current=10n
Bbias vss anode I = current + 10p*pow(2, (temper - 85)/10)
Dshot anode cathode shot_diode
Vsense cathode vss DC 0
Cshort anode vss 1
Fcopy pd vss Vsense 1
Bcancel vss pd I = current + 10p*pow(2, (temper - 85)/10)
.model shot_diode d is=1e-16 n=1
.ends photodiode_shot
