* a cut-down combined library laid out as the kit's own
.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/models_fet.spice
.include rescap/res_typical.spice
.endl tt

.lib ss
.param corner_factor=1
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/models_fet.spice
.include rescap/res_typical.spice
.endl ss

.lib hh
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_high.spice
.include continuous/models_fet.spice
.include rescap/res_high.spice
.endl hh

* ff carries its own resistors, so no resistor corner can be swapped into it
.lib ff
.param corner_factor=1
.include continuous/parameters_fet_ff.spice
.include continuous/parameters_res_ff.spice
.include continuous/models_fet.spice
.include rescap/res_typical.spice
.endl ff

.lib ll
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_low.spice
.include continuous/models_fet.spice
.include rescap/res_low.spice
.endl ll
