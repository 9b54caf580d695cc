* size limits case: combined library with the tt corner alone
.lib tt
.include models.spice
.endl tt
