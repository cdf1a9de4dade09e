# LNA noise figure

proc lnameas::noise_figure_db {inoise source_ohms} {
    variable boltzmann
    variable reference_kelvin
    if {!($source_ohms > 0)} {
        fail "source resistance $source_ohms is not positive"
    }

    # Add the source's own 290 K noise, because the deck keeps the source silent
    db10 [expr {1.0 + $inoise ** 2 / (4.0 * $boltzmann * $reference_kelvin * $source_ohms)}]
}

proc lnameas::noise_figures {table source_ohms} {
    variable center
    set frequency [scale $table frequency]
    set inoise [column $table inoise_spectrum]
    set row [row_at $frequency $center]
    if {$row < 0} {
        fail [format "%s has no row at %.4g GHz" [dict get $table file] [expr {$center / 1e9}]]
    }
    dict create nf_db [noise_figure_db [lindex $inoise $row] $source_ohms]
}
