# CDL of ORFS's final gcd with every instance, decap and filler cells included (ORFS's own cdl.tcl
# leaves the fillers out, and the kit's LVS then finds ~1300 decaps in the layout that the
# schematic lacks). Run by keddun/gcd.py: KD_ODB, KD_MASTERS (the kit's sg13g2_stdcell.cdl), KD_CDL.
read_db $::env(KD_ODB)
write_cdl -include_fillers -masters $::env(KD_MASTERS) $::env(KD_CDL)
puts "KD done 1"
