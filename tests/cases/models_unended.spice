* A model library whose tt section has no end.
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
