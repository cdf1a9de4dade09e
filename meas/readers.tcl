# LNA table readers

# Reading wrdata tables

proc lnameas::read_table {path} {
    set name [file tail $path]
    if {![file exists $path]} {
        fail "$path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is not a readable file"
    }
    if {[file size $path] == 0} {
        fail "$path is empty"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Split the header
    set lines [split $text \n]
    set line_number 0
    set header {}
    foreach line $lines {
        incr line_number
        set header [regexp -all -inline {\S+} $line]
        if {[llength $header]} {
            break
        }
    }
    if {![llength $header]} {
        fail "$path holds only blank lines"
    }
    foreach word $header {
        if {[is_number $word]} {
            fail "$name has no header of vector names (ngspice needs set wr_vecnames)"
        }
    }
    set width [llength $header]
    set scale_name [lindex $header 0]
    set names {}
    set kinds [dict create]
    set index 1
    while {$index < $width} {
        set word [lindex $header $index]
        if {$word eq $scale_name} {
            fail "$name repeats its scale $scale_name (ngspice needs set wr_singlescale)"
        }
        if {[dict exists $kinds $word]} {
            fail "$name names $word in more than one place"
        }
        lappend names $word
        if {[lindex $header $index+1] eq $word} {
            dict set kinds $word complex
            incr index 2
        } else {
            dict set kinds $word real
            incr index
        }
    }

    # Read the rows
    set rows 0
    foreach line [lrange $lines $line_number end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $width} {
            fail "$name line $line_number has [llength $fields] fields, its header has $width"
        }
        set column 0
        foreach field $fields {
            set value [number $field]
            if {$value eq ""} {
                fail "$name line $line_number holds '$field', which is not a finite number"
            }
            lappend data($column) $value
            incr column
        }
        incr rows
    }
    if {$rows == 0} {
        fail "$name has a header and no data"
    }

    # Check the scale
    set scale $data(0)
    set previous [lindex $scale 0]
    foreach value [lrange $scale 1 end] {
        if {$value <= $previous} {
            fail "$name: $scale_name does not increase ($previous then $value)"
        }
        set previous $value
    }

    # Gather the columns
    set columns [dict create]
    set column 1
    foreach word $names {
        if {[dict get $kinds $word] eq "complex"} {
            dict set columns $word [lmap re $data($column) im $data([expr {$column + 1}]) {list $re $im}]
            incr column 2
        } else {
            dict set columns $word $data($column)
            incr column
        }
    }
    dict create file $name rows $rows scale_name $scale_name scale $scale \
        names $names kinds $kinds columns $columns
}

proc lnameas::load {folder file} {
    set table [read_table [file join $folder $file]]
    puts "read $file, [dict get $table rows] rows"
    return $table
}

proc lnameas::scale {table expected} {
    if {[dict get $table scale_name] ne $expected} {
        fail "[dict get $table file] has [dict get $table scale_name] as its scale, not $expected"
    }
    dict get $table scale
}

proc lnameas::column {table name} {
    set file [dict get $table file]
    if {$name ni [dict get $table names]} {
        fail "$file has no column $name (it has [join [dict get $table names] {, }])"
    }
    if {[dict get $table kinds $name] ne "real"} {
        fail "$file holds $name as complex, a real column is needed"
    }
    dict get $table columns $name
}

proc lnameas::complex_column {table name} {
    set file [dict get $table file]
    if {$name ni [dict get $table names]} {
        fail "$file has no column $name (it has [join [dict get $table names] {, }])"
    }
    if {[dict get $table kinds $name] ne "complex"} {
        fail "$file holds $name as real, a complex column is needed"
    }
    dict get $table columns $name
}

proc lnameas::matching_columns {table pattern} {
    set names [lsearch -all -inline -glob [dict get $table names] $pattern]
    if {![llength $names]} {
        fail "[dict get $table file] has no column matching $pattern"
    }
    return $names
}

# Lookup and interpolation

proc lnameas::interpolate {xs values x} {
    if {![llength $xs]} {
        fail "no data to interpolate"
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        fail "$x lies outside the data ($first to $last)"
    }
    set index 0
    foreach upper [lrange $xs 1 end] {
        if {$x < $upper} {
            break
        }
        incr index
    }
    if {$x == [lindex $xs $index]} {
        return [lindex $values $index]
    }
    set lower [lindex $xs $index]
    set upper [lindex $xs $index+1]
    set weight [expr {($x - $lower) / ($upper - $lower)}]
    lmap a [lindex $values $index] b [lindex $values $index+1] {
        expr {$a + $weight * ($b - $a)}
    }
}

proc lnameas::row_at {xs x} {
    variable slack
    set index 0
    foreach value $xs {
        if {abs($value - $x) <= $slack} {
            return $index
        }
        incr index
    }
    return -1
}

proc lnameas::value_at {table name frequency} {
    set xs [scale $table frequency]
    if {[dict exists $table kinds $name] && [dict get $table kinds $name] eq "complex"} {
        set values [complex_column $table $name]
    } else {
        set values [column $table $name]
    }
    set row [row_at $xs $frequency]
    if {$row >= 0} {
        return [lindex $values $row]
    }
    if {[llength $xs] < 2 || $frequency < [lindex $xs 0] || $frequency > [lindex $xs end]} {
        fail [format "%s does not reach %.4g GHz (it spans %.4g to %.4g GHz)" [dict get $table file] \
            [expr {$frequency / 1e9}] [expr {[lindex $xs 0] / 1e9}] [expr {[lindex $xs end] / 1e9}]]
    }
    interpolate $xs $values $frequency
}

proc lnameas::band_rows {xs low high} {
    variable slack
    set rows {}
    set index 0
    foreach value $xs {
        if {$value >= $low - $slack && $value <= $high + $slack} {
            lappend rows $index
        }
        incr index
    }
    return $rows
}

# Completeness of the data

# Refuse a frequency sweep that lacks rows, at its ends or in its middle.
proc lnameas::check_sweep {table start stop points} {
    variable slack
    set file [dict get $table file]
    set frequency [scale $table frequency]
    set rows [dict get $table rows]
    if {$rows != $points} {
        fail [format "%s holds %d rows, the sweep has %d from %.4g to %.4g GHz" \
            $file $rows [expr {int($points)}] [expr {$start / 1e9}] [expr {$stop / 1e9}]]
    }
    if {abs([lindex $frequency 0] - $start) > $slack} {
        fail [format "%s starts at %.6g GHz, the sweep at %.6g GHz" $file \
            [expr {[lindex $frequency 0] / 1e9}] [expr {$start / 1e9}]]
    }
    if {abs([lindex $frequency end] - $stop) > $slack} {
        fail [format "%s ends at %.6g GHz, the sweep at %.6g GHz" $file \
            [expr {[lindex $frequency end] / 1e9}] [expr {$stop / 1e9}]]
    }
}

# Refuse a transient that stops early or skips more than its largest step.
proc lnameas::check_run {table until step} {
    variable step_slack
    set file [dict get $table file]
    set times [scale $table time]
    if {!($step > 0) || !($until > 0)} {
        fail "the run needs a positive stop time and step, not $until s and $step s"
    }
    set last [lindex $times end]
    if {$last < $until - $step_slack * $step} {
        fail [format "%s ends at %.6g ns, the run at %.6g ns" $file [expr {$last * 1e9}] [expr {$until * 1e9}]]
    }
    if {[lindex $times 0] > $step} {
        fail [format "%s starts at %.6g ns, the run at 0" $file [expr {[lindex $times 0] * 1e9}]]
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time - $previous > (1.0 + $step_slack) * $step} {
            fail [format "%s skips from %.6g to %.6g ns, more than the largest step of %.4g ps" \
                $file [expr {$previous * 1e9}] [expr {$time * 1e9}] [expr {$step * 1e12}]]
        }
        set previous $time
    }
}
