* test header
.include models_resistors.spice
