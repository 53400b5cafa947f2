* a model file that ends inside its first section
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
