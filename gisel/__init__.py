"""gisel: thick-oxide standard cells for SKY130"""

from gisel import tech

# gdsfactory takes $PDK as the name of a PDK module, and the kit's set-up sets it to sky130A,
# so gisel activates its own PDK as soon as it is imported.
tech.activate()
