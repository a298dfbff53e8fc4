* a model library whose sections each define the binned device bin_nfet in their own way
.lib tt
.subckt bin_nfet d g s b
.param w = 1 l = 1
Mbin_nfet d g s b bin_nfet_model l = {l} w = {w}
.model bin_nfet_model.0 nmos
+ lmin = 1e-06 lmax = 2e-06 wmin = 4e-06 wmax = 8e-06
+ level = 54
+ rdswmin = 0
.ends bin_nfet
.endl tt

.lib outside
.model bin_nfet_model.0 nmos
+ lmin = 1e-06 lmax = 2e-06 wmin = 4e-06 wmax = 8e-06
+ level = 54
.subckt bin_nfet d g s b
Mbin_nfet d g s b bin_nfet_model l = 1 w = 1
.ends bin_nfet
.endl outside

.lib twobins
.subckt bin_nfet d g s b
Mbin_nfet d g s b bin_nfet_model l = 1 w = 1
.model bin_nfet_model.0 nmos
+ lmin = 1e-06 lmax = 2e-06 wmin = 4e-06 wmax = 8e-06
.model bin_nfet_model.1 nmos
+ lmin = 1e-06 lmax = 2e-06 wmin = 8e-06 wmax = 1.6e-05
.ends bin_nfet
.endl twobins

.lib nowmin
.subckt bin_nfet d g s b
Mbin_nfet d g s b bin_nfet_model l = 1 w = 1
.model bin_nfet_model.0 nmos
+ lmin = 1e-06 lmax = 2e-06 wmax = 8e-06
.ends bin_nfet
.endl nowmin

.lib twice
.include bin_device.spice
.subckt bin_nfet d g s b
Mbin_nfet d g s b bin_nfet_model l = 1 w = 1
.model bin_nfet_model.0 nmos
+ lmin = 1e-06 lmax = 2e-06 wmin = 4e-06 wmax = 8e-06
.ends bin_nfet
.endl twice

.lib nofile
.include bin_absent.spice
.endl nofile
