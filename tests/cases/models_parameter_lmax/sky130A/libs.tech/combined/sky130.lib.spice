* size limits case: combined library
.lib tt
.include models.spice
.endl tt

.lib ss
.include models.spice
.endl ss

.lib ff
.include models.spice
.endl ff

.lib sf
.include models.spice
.endl sf

.lib fs
.include models.spice
.endl fs

