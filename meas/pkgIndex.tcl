package ifneeded lnameas 1.0 [apply {dir {join [lmap name {core readers twoport transient noise model decks modes ctrl mix mixbench noisetran} {list source [file join $dir $name.tcl]}] \n}} $dir]
