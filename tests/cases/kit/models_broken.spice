* ------------------------------------------------------------------------------
* models_broken.spice : devices with faulty bins
* ------------------------------------------------------------------------------

.subckt no_bins d g s b
Mno_bins d g s b other_model l = 1 w = 1
.ends no_bins

.subckt no_lmax d g s b
.model no_lmax_model.1 nmos
+ lmin = 1.5E-7 wmin = 4.2E-7 wmax = 5.5E-7
.ends no_lmax

.subckt off_grid d g s b
.model off_grid_model.1 nmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.21E-7 wmax = 5.5E-7
.ends off_grid

.subckt bad_value d g s b
.model bad_value_model.1 nmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = {wmin_fit} wmax = 5.5E-7
.ends bad_value
