* ----------------------------------------------------------------------------
* threshold_bins.spice : a binned device in the sky130 layout
* ----------------------------------------------------------------------------

.subckt narrow_nfet d g s b l=1 w=1
msub d g s b narrow_nfet__model l={l} w={w}
.model narrow_nfet__model.0 nmos
* Model Flag Parameters
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 3.9e-07 wmax = 4.2e-7
+ level = 54.0
+ rdswmin = 0.0
.model narrow_nfet__model.1 nmos
* Model Flag Parameters
+ lmin = 1.5e-07 lmax = 1.8e-07
* Width range
+ wmin = 3.6e-07 wmax = 3.9e-7
+ rdwmin = 0.0
.ends narrow_nfet

.model plain_nmos nmos level = 54.0
