# knurl/dict.tcl: loads and validates a cell's sizing dict, cells/CELL/CELL.dict.tcl
# (architecture, section 4). The dict is the one source of the circuit: the CDL is
# written from it and the layout script reads its sizes, so it is refused, with the
# file, the device and the rule named, before anything runs.
#
# The file is a Tcl script that sets one variable, `sizing`. It is evaluated in a safe
# child interpreter, so a dict file can compute (set, expr, dict) but cannot touch
# files or run programs.

package require Tcl 8.6
package require knurl::config

namespace eval knurl::dict {
    # Numbers are compared with this tolerance so that a value exactly at a limit passes.
    variable tolerance 1e-9

    variable top_required    {cell drive ports devices}
    variable top_optional    {about probes}
    variable device_required {type role w l nf bounds d g s b}
    variable device_optional {group}
    variable bounds_required {w}
    variable bounds_optional {nf}
    variable terminals       {d g s b}

    # Kit devices that knurl uses (names without sky130_fd_pr__) and their polarity.
    variable types {
        nfet_01v8      n
        nfet_01v8_lvt  n
        pfet_01v8      p
        pfet_01v8_hvt  p
        pfet_01v8_lvt  p
    }

    # Types each role allows. `main` is the clock-to-Q path (clock inverters, master,
    # slave, restore mux, output driver): the fast devices only. The other roles may
    # also use the slower nfet_01v8 and pfet_01v8_hvt, and pfet_01v8_lvt, which needs
    # L >= knurl::slice::l_min_pfet_lvt_um wherever it stands (a rule of its own below).
    variable role_types {
        main     {pfet_01v8 nfet_01v8_lvt}
        shadow   {pfet_01v8 nfet_01v8_lvt nfet_01v8 pfet_01v8_hvt pfet_01v8_lvt}
        keeper   {pfet_01v8 nfet_01v8_lvt nfet_01v8 pfet_01v8_hvt pfet_01v8_lvt}
        detector {pfet_01v8 nfet_01v8_lvt nfet_01v8 pfet_01v8_hvt pfet_01v8_lvt}
        restore  {pfet_01v8 nfet_01v8_lvt nfet_01v8 pfet_01v8_hvt pfet_01v8_lvt}
        skewff   {pfet_01v8 nfet_01v8_lvt nfet_01v8 pfet_01v8_hvt pfet_01v8_lvt}
        delay    {pfet_01v8 nfet_01v8_lvt nfet_01v8 pfet_01v8_hvt pfet_01v8_lvt}
        tap      {pfet_01v8 nfet_01v8_lvt nfet_01v8 pfet_01v8_hvt pfet_01v8_lvt}
    }

    # Every cell has these ports; the cells are tapless, so bodies go to VNB and VPB.
    variable supply_ports {VPWR VGND VPB VNB}
    variable body_port    {n VNB p VPB}

    # Cell, device, group and net names: one word that SPICE, CDL and Magic labels all take.
    variable name_re {^[A-Za-z_][A-Za-z0-9_]*$}
    # A plain decimal number (no hex, no octal-looking integers, no Inf or NaN).
    variable number_re {^[-+]?(0|[1-9][0-9]*)(\.[0-9]*)?([eE][-+]?[0-9]+)?$|^[-+]?\.[0-9]+([eE][-+]?[0-9]+)?$}
    # A count (fingers): a whole number without leading zeros.
    variable count_re {^[1-9][0-9]*$|^0$}
}

# The sizing dict's file of a cell: ROOT/cells/CELL/CELL.dict.tcl.
proc knurl::dict::path {cell} {
    return [file join [knurl::config::root] cells $cell $cell.dict.tcl]
}

# Load a sizing dict file and validate it; returns the dict.
proc knurl::dict::load {path} {
    set sizing [read_file $path]
    validate $sizing $path
    return $sizing
}

# Evaluate a sizing dict file in a safe interpreter and return its `sizing` variable,
# unvalidated. Fails, naming the file, when the file is missing, its script fails or it
# sets no `sizing`.
proc knurl::dict::read_file {path} {
    return [read_variable $path sizing "sizing dict"]
}

# Evaluate a Tcl script file of knurl's (a sizing dict, a layout script) in a safe
# interpreter and return the variable `var` that it sets. `what` names the kind of file
# in the messages. Fails, naming the file, when the file is missing or unreadable, its
# script fails or it sets no `var`.
proc knurl::dict::read_variable {path var what} {
    if {![file isfile $path]} {
        fail "$path: no such $what file"
    }
    if {[catch {open $path r} chan]} {
        fail "$path: cannot read the $what file: $chan"
    }
    set script [read $chan]
    close $chan
    set child [interp create -safe]
    try {
        if {[catch {$child eval $script} message]} {
            fail "$path: the $what script fails: $message"
        }
        if {![$child eval [list info exists $var]]} {
            fail "$path: the script sets no variable '$var'"
        }
        if {[catch {$child eval [list set $var]} value]} {
            fail "$path: cannot read '$var': $value"
        }
    } finally {
        interp delete $child
    }
    return $value
}

# Validate a sizing dict; `source` names its file in every message. Returns the dict
# unchanged, or fails with every problem found, one a line. Structure (keys) is checked
# first; values, the rules and the nets only when the structure holds.
proc knurl::dict::validate {sizing {source "(sizing dict)"}} {
    variable top_required
    variable top_optional
    variable device_required
    variable device_optional

    set problems [keys_problems $sizing "top level" $top_required $top_optional]
    if {[llength $problems]} { refuse $source $problems }
    set devices [dict get $sizing devices]
    set problems [keys_problems $devices "devices" {} {} 0]
    if {[llength $problems]} { refuse $source $problems }
    if {[dict size $devices] == 0} { refuse $source [list "devices: none"] }
    dict for {name device} $devices {
        lappend problems {*}[keys_problems $device "device $name" $device_required $device_optional]
    }
    if {[llength $problems]} { refuse $source $problems }

    set problems [top_problems $sizing $source]
    dict for {name device} $devices {
        lappend problems {*}[device_problems $name $device]
    }
    lappend problems {*}[net_problems $sizing]
    if {[llength $problems]} { refuse $source $problems }
    return $sizing
}

# Device names, in the dict's order.
proc knurl::dict::devices {sizing} {
    return [dict keys [dict get $sizing devices]]
}

# One device's dict (type role w l nf bounds d g s b, optionally group).
proc knurl::dict::device {sizing name} {
    if {![dict exists $sizing devices $name]} {
        error "knurl::dict::device: no device '$name' in cell [dict get $sizing cell]"
    }
    return [dict get $sizing devices $name]
}

# The ports, in order.
proc knurl::dict::ports {sizing} {
    return [dict get $sizing ports]
}

# The inner nets that benches probe and the layout labels (empty when none are given).
proc knurl::dict::probes {sizing} {
    if {[dict exists $sizing probes]} { return [dict get $sizing probes] }
    return {}
}

# n or p, for a type that knurl knows.
proc knurl::dict::polarity {type} {
    variable types
    if {![dict exists $types $type]} {
        error "knurl::dict::polarity: unknown device type '$type' (known: [dict keys $types])"
    }
    return [dict get $types $type]
}

# Every net: the ports in order, then the inner nets in the order the devices first use them.
proc knurl::dict::nets {sizing} {
    set nets [dict get $sizing ports]
    foreach net [dict keys [net_uses $sizing]] {
        if {$net ni $nets} { lappend nets $net }
    }
    return $nets
}

# The signal ports that a source or drain drives (the outputs), in the devices' order;
# every other signal port is an input. Supplies and bodies are neither.
proc knurl::dict::outputs {sizing} {
    set ports [ports $sizing]
    set out {}
    dict for {name device} [dict get $sizing devices] {
        foreach terminal {d s} {
            set net [dict get $device $terminal]
            if {$net in $ports && $net ni {VPWR VGND VPB VNB} && $net ni $out} { lappend out $net }
        }
    }
    return $out
}

# A dict from each net that a device terminal uses to its uses, each {device terminal},
# in the devices' order and d g s b within a device.
proc knurl::dict::net_uses {sizing} {
    variable terminals
    set uses [dict create]
    dict for {name device} [dict get $sizing devices] {
        foreach terminal $terminals {
            dict lappend uses [dict get $device $terminal] [list $name $terminal]
        }
    }
    return $uses
}

# --- internals ---------------------------------------------------------------------

proc knurl::dict::fail {message} {
    return -code error -level 2 -errorcode {KNURL DICT} $message
}

proc knurl::dict::refuse {source problems} {
    set lines {}
    foreach problem $problems { lappend lines "$source: $problem" }
    return -code error -level 2 -errorcode {KNURL DICT INVALID} [join $lines \n]
}

# Unknown, missing or repeated keys of one level of the dict.
proc knurl::dict::keys_problems {value where required optional {check_known 1}} {
    if {[catch {dict size $value} size]} {
        return [list "$where: not a dict (key value pairs): $value"]
    }
    if {[llength $value] != 2 * $size} {
        set seen {}
        set repeated {}
        foreach {key _} $value {
            if {$key in $seen && $key ni $repeated} { lappend repeated $key }
            lappend seen $key
        }
        return [list "$where: key given more than once: [join $repeated {, }]"]
    }
    set problems {}
    if {$check_known} {
        foreach key [dict keys $value] {
            if {$key ni $required && $key ni $optional} {
                lappend problems "$where: unknown key '$key' (known: [concat $required $optional])"
            }
        }
    }
    foreach key $required {
        if {![dict exists $value $key]} {
            lappend problems "$where: missing key '$key'"
        }
    }
    return $problems
}

proc knurl::dict::is_number {value} {
    variable number_re
    return [regexp -- $number_re $value]
}

proc knurl::dict::is_count {value} {
    variable count_re
    return [regexp -- $count_re $value]
}

proc knurl::dict::is_name {value} {
    variable name_re
    return [regexp -- $name_re $value]
}

proc knurl::dict::below {value limit} {
    variable tolerance
    return [expr {double($value) < double($limit) - $tolerance}]
}

proc knurl::dict::above {value limit} {
    variable tolerance
    return [expr {double($value) > double($limit) + $tolerance}]
}

# cell, drive, ports and probes.
proc knurl::dict::top_problems {sizing source} {
    variable supply_ports
    set problems {}

    set cell [dict get $sizing cell]
    if {![is_name $cell]} {
        lappend problems "cell: '$cell' is not a name (letters, digits, _)"
    } elseif {[string match *.dict.tcl [file tail $source]]} {
        set stem [string range [file tail $source] 0 end-[string length .dict.tcl]]
        if {$stem ne $cell} {
            lappend problems "cell: '$cell' differs from the file's name ($stem.dict.tcl)"
        }
    }

    set drive [dict get $sizing drive]
    if {![is_count $drive] || $drive < 1} {
        lappend problems "drive: '$drive' is not a whole number >= 1"
    }

    set ports [dict get $sizing ports]
    if {[catch {llength $ports}]} {
        lappend problems "ports: not a list: $ports"
        set ports {}
    }
    set seen {}
    foreach port $ports {
        if {![is_name $port]} {
            lappend problems "ports: '$port' is not a name (letters, digits, _)"
        } elseif {$port in $seen} {
            lappend problems "ports: $port given more than once"
        }
        lappend seen $port
    }
    foreach port $supply_ports {
        if {$port ni $ports} {
            lappend problems "ports: missing supply port $port (every cell has $supply_ports)"
        }
    }

    if {[dict exists $sizing probes]} {
        set probes [dict get $sizing probes]
        if {[catch {llength $probes}]} {
            lappend problems "probes: not a list: $probes"
        }
    }
    return $problems
}

# The numbers, type, role, bounds and body of one device.
proc knurl::dict::device_problems {name device} {
    variable types
    variable role_types
    variable terminals
    variable body_port
    set where "device $name"
    set problems {}

    if {![is_name $name]} {
        lappend problems "$where: the name is not a name (letters, digits, _)"
    }
    foreach terminal $terminals {
        set net [dict get $device $terminal]
        if {![is_name $net]} {
            lappend problems "$where: net '$net' on $terminal is not a name (letters, digits, _)"
        }
    }
    if {[dict exists $device group] && ![is_name [dict get $device group]]} {
        lappend problems "$where: group '[dict get $device group]' is not a name (letters, digits, _)"
    }

    # Type and role.
    set type [dict get $device type]
    set role [dict get $device role]
    set polarity ""
    if {[dict exists $types $type]} {
        set polarity [dict get $types $type]
    } elseif {[string match sky130_fd_pr__* $type]} {
        lappend problems "$where: type '$type': give the kit's name without the sky130_fd_pr__ prefix"
    } else {
        lappend problems "$where: unknown type '$type' (known: [dict keys $types])"
    }
    if {![dict exists $role_types $role]} {
        lappend problems "$where: unknown role '$role' (known: [dict keys $role_types])"
    } elseif {$polarity ne "" && $type ni [dict get $role_types $role]} {
        lappend problems "$where: role $role forbids type $type (role $role allows: [dict get $role_types $role])"
    }

    # Sizes.
    set w [dict get $device w]
    set l [dict get $device l]
    set nf [dict get $device nf]
    set w_ok [is_number $w]
    set l_ok [is_number $l]
    set nf_ok [expr {[is_count $nf] && $nf >= 1}]
    if {!$w_ok} { lappend problems "$where: w '$w' is not a number (um)" }
    if {!$l_ok} { lappend problems "$where: l '$l' is not a number (um)" }
    if {!$nf_ok} { lappend problems "$where: nf '$nf' is not a whole number >= 1" }
    if {$w_ok && [below $w $knurl::slice::w_min_um]} {
        lappend problems "$where: W $w um is below $knurl::slice::w_min_um um (knurl::slice::w_min_um)"
    }
    if {$l_ok && [below $l $knurl::slice::l_min_um]} {
        lappend problems "$where: L $l um is below $knurl::slice::l_min_um um (knurl::slice::l_min_um)"
    }
    if {$l_ok && $type eq "pfet_01v8_lvt" && [below $l $knurl::slice::l_min_pfet_lvt_um]} {
        lappend problems "$where: pfet_01v8_lvt L $l um is below $knurl::slice::l_min_pfet_lvt_um um (knurl::slice::l_min_pfet_lvt_um)"
    }

    # Bounds.
    variable bounds_required
    variable bounds_optional
    set bounds [dict get $device bounds]
    set bounds_problems [keys_problems $bounds "$where: bounds" $bounds_required $bounds_optional]
    if {[llength $bounds_problems]} {
        return [concat $problems $bounds_problems]
    }
    set w_bounds [dict get $bounds w]
    if {[llength $w_bounds] != 2 || ![is_number [lindex $w_bounds 0]] || ![is_number [lindex $w_bounds 1]]} {
        lappend problems "$where: bounds w '$w_bounds' is not {min max} in um"
    } else {
        lassign $w_bounds w_lo w_hi
        if {[below $w_hi $w_lo]} {
            lappend problems "$where: bounds w {$w_bounds}: max is below min"
        }
        if {[below $w_lo $knurl::slice::w_min_um]} {
            lappend problems "$where: bounds w min $w_lo um is below $knurl::slice::w_min_um um (knurl::slice::w_min_um)"
        }
        if {$polarity ne ""} {
            set finger_max [knurl::slice::finger_max_um $polarity]
            if {[above $w_hi $finger_max]} {
                lappend problems "$where: bounds w max $w_hi um exceeds the widest $polarity finger that the template holds, $finger_max um (knurl::slice::finger_max_um $polarity)"
            }
        }
        if {$w_ok && ([below $w $w_lo] || [above $w $w_hi])} {
            lappend problems "$where: w $w um is outside its bounds {$w_bounds}"
        }
    }
    if {[dict exists $bounds nf]} {
        set nf_bounds [dict get $bounds nf]
        if {[llength $nf_bounds] != 2 || ![is_count [lindex $nf_bounds 0]] || ![is_count [lindex $nf_bounds 1]]
                || [lindex $nf_bounds 0] < 1 || [lindex $nf_bounds 1] < [lindex $nf_bounds 0]} {
            lappend problems "$where: bounds nf '$nf_bounds' is not {min max}, whole numbers, 1 <= min <= max"
        } elseif {$nf_ok && ($nf < [lindex $nf_bounds 0] || $nf > [lindex $nf_bounds 1])} {
            lappend problems "$where: nf $nf is outside its bounds {$nf_bounds}"
        }
    }

    # Body: the cells are tapless, so a body goes to its body port.
    if {$polarity ne ""} {
        set b [dict get $device b]
        set want [dict get $body_port $polarity]
        if {$b ne $want} {
            lappend problems "$where: body b is $b; a $type's body goes to $want (the cell is tapless)"
        }
    }
    return $problems
}

# Nets used only once (a port counts as one use) and probes that name no net.
proc knurl::dict::net_problems {sizing} {
    set problems {}
    set ports [dict get $sizing ports]
    set uses [net_uses $sizing]
    foreach port $ports {
        if {![dict exists $uses $port]} {
            lappend problems "port $port is used by no device"
        }
    }
    dict for {net net_uses} $uses {
        if {[llength $net_uses] == 1 && $net ni $ports} {
            lassign [lindex $net_uses 0] device terminal
            lappend problems "net $net is used once (device $device, terminal $terminal) and is no port"
        }
    }
    foreach probe [probes $sizing] {
        if {![dict exists $uses $probe] && $probe ni $ports} {
            lappend problems "probes: $probe names no net of the cell"
        }
    }
    return $problems
}

package provide knurl::dict 0.1
