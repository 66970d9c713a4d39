* ------------------------------------------------------------------------------
* models.spice : two binned devices
* ------------------------------------------------------------------------------

.subckt fake_nfet d g s b mult=1
.param l = 1 w = 1
Mfake_nfet d g s b fake_nfet_model l = {l} w = {w}

.model fake_nfet_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
* + wmax = 9.9E-7
+ wmax = 5.5E-7 version = 4.5
+ rdswmin = 0 rswmin = 0

.model fake_nfet_model.2 nmos
+ level = 54 lmin = 1.8E-7 lmax = 2.5E-7
+ wmin = 4.2E-7 wmax = 5.5E-7
.ends fake_nfet

.subckt fake_pfet d g s b mult=1
.model fake_pfet_model.1 pmos
+ lmin = 1.5e-07 lmax = 2.02E-5 wmin = 1E-6 wmax = 1.01E-3
.ends fake_pfet
