set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
read_lef $kit/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell.lef
foreach lef $::env(LEFS) {
    read_lef $lef
}

set db [ord::get_db]
foreach name $::env(MASTERS) {
    set master [$db findMaster $name]
    if {$master == "NULL"} {
        puts "master $name missing"
        continue
    }
    set site [$master getSite]
    if {$site == "NULL"} {
        puts "master $name [$master getType] no site"
    } else {
        puts "master $name [$master getType] site [$site getName]"
    }
}
