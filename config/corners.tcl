# config/corners.tcl: the corners that knurl simulates (architecture, section 4).
# The locked limits (signoff/knurl.limits.toml) carry CI's corners for `signoff`;
# tests/corners.test holds them equal to ci_names here.

namespace eval knurl::corners {
    # name  process  vdd_v  temp_c
    variable table {
        tt  tt  1.80   25
        ss  ss  1.60  100
        ff  ff  1.95  -40
        sf  sf  1.80   25
        fs  fs  1.80   25
    }

    # CI and the tuning loop run these; `make corners` runs the rest.
    variable ci_names {tt ss}

    # Every corner's name, in the table's order.
    proc names {} {
        variable table
        set names {}
        foreach {name process vdd_v temp_c} $table { lappend names $name }
        return $names
    }

    # The corners that CI and the loop run.
    proc ci_names {} {
        variable ci_names
        return $ci_names
    }

    # One corner as a dict: name process vdd_v temp_c.
    proc get {name} {
        variable table
        foreach {n process vdd_v temp_c} $table {
            if {$n eq $name} {
                return [dict create name $n process $process vdd_v $vdd_v temp_c $temp_c]
            }
        }
        error "knurl::corners::get: no corner '$name' in config/corners.tcl (corners: [names])"
    }
}
