* a library whose typical section is never closed
.lib tt
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
