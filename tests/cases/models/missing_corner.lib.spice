* a library whose typical section names a corner file that is not there
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice
.include corners/tt.spice
.endl tt
