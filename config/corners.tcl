# ------------------------------------------------------------------------------
# config/corners.tcl
# Process, voltage and temperature corners.
# ------------------------------------------------------------------------------
# The locked limits carry CI's corners for signoff; tests/corners.test holds them equal
# to ci_names here. ff, sf and fs have no run yet (signoff/pending, plan:corners:ff_sf_fs).

namespace eval knurl::corners {
    # name  process  vdd_v  temp_c
    variable table {
        tt  tt  1.80   25
        ss  ss  1.60  100
        ff  ff  1.95  -40
        sf  sf  1.80   25
        fs  fs  1.80   25
    }

    # Run by CI and the loop
    variable ci_names {tt ss}

    # Names in table order
    proc names {} {
        variable table
        set names {}
        foreach {name process vdd_v temp_c} $table { lappend names $name }
        return $names
    }

    proc ci_names {} {
        variable ci_names
        return $ci_names
    }

    # One corner as a dict
    proc get {name} {
        variable table
        foreach {corner process vdd_v temp_c} $table {
            if {$corner eq $name} {
                return [dict create name $corner process $process vdd_v $vdd_v temp_c $temp_c]
            }
        }
        error "knurl::corners::get: no corner '$name' in config/corners.tcl (corners: [names])"
    }
}
