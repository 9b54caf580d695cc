* size limits case: combined library
.lib tt
.include continuous/models_fet.spice
.endl tt

.lib ss
.include continuous/models_fet.spice
.endl ss

.lib ff
.include continuous/models_fet.spice
.endl ff

.lib sf
.include continuous/models_fet.spice
.endl sf

.lib fs
.include continuous/models_fet.spice
.endl fs

