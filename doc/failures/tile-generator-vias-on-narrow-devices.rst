Drawn tile failed DRC on the generator's own vias
=================================================

The first drawing of the tile placed every MOSFET with the kit's Magic generator at its
default settings, which put Via1 and Metal2 on every source, drain and gate contact. The
tile matched its schematic, but ``signoff run signoff/alnflash_tile.toml --only drc``
reported 108 Metal1 area errors (M1.d), 114 Metal1 spacing errors (M1.b), 233 Metal2
spacing errors (M2.b) and 144 Via1 spacing errors (V1.b). All of them sat on the
comparator devices narrower than 0.58 um, where the generator widens the contact metal
until the gate pad lies 0.16 um from the source and drain metal. The generator's own
comment says that vias cannot be fitted on such a finger.

Fingers narrower than 0.58 um are now drawn without the generator's vias, and each contact
gets a Metal1 tab out of the device with its own via. The generator's gate pads on the
four-finger tap switches also sat 0.08 um apart, so a Metal1 bar now joins them. The same
command then reported no error.
