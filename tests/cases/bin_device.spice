* bin_nfet once more, for the twice section of bin_models.lib
.subckt bin_nfet d g s b
Mbin_nfet d g s b bin_nfet_model l = 1 w = 1
.model bin_nfet_model.0 nmos
+ lmin = 1e-06 lmax = 2e-06 wmin = 4e-06 wmax = 8e-06
.ends bin_nfet
