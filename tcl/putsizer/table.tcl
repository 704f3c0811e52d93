# ---------------------------------------------------------------------------
# table.tcl  reads and interpolates the device tables
# ---------------------------------------------------------------------------
namespace eval ::putsizer::table {
    namespace export load header quantities at vgsAtGmId atGmId range pick index find sheet familyFolder

    variable deviceKeys {
        device corner process temp_c vdd_v length_um finger_um fingers
        width_um vds_v vgs_points vsb_v run
    }
    variable numberKeys {temp_c vdd_v length_um finger_um width_um vsb_v}
    variable columns    {vds vgs id gm gds gm_id id_w cgs cgd cgg cdd cdd_ac ft vdsat}
    variable perWidth   {id gm gds cgs cgd cgg cdd cdd_ac}

    variable resistorKeys {device corner process res temp_c run}
    variable sheetValues  {rsh_ohm_sq rend_ohm_um}

    # Swept voltages within 1 uV are taken as equal, because ngspice can print
    # a swept value off in its last digits.
    variable voltageTolerance 1e-6
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
proc ::putsizer::table::Lines {path} {
    return [split [::putsizer::readText $path] \n]
}

# Numbers go through scan rather than expr, which reads 010 as octal.
proc ::putsizer::table::Number {where word} {
    if {![::putsizer::isNumber $word]} {
        error "$where: '$word' is no number"
    }
    scan $word %g value
    return $value
}

proc ::putsizer::table::Show {value} {
    return [format %.6g $value]
}

proc ::putsizer::table::Argument {table name value} {
    if {![::putsizer::isNumber $value]} {
        error "[dict get $table path]: $name '$value' is no number"
    }
    scan $value %g number
    return $number
}

# {index fraction} with grid(index) <= x below grid(index + 1); the caller
# has checked that x lies on the grid's span.
proc ::putsizer::table::Bracket {grid x} {
    set last [expr {[llength $grid] - 1}]
    if {$x >= [lindex $grid $last]} {
        return [list $last 0.0]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {$x < [lindex $grid $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set base [lindex $grid $low]
    return [list $low [expr {($x - $base) / ([lindex $grid $high] - $base)}]]
}

proc ::putsizer::table::Along {values i fraction} {
    set value [lindex $values $i]
    if {$fraction == 0.0} {
        return $value
    }
    return [expr {$value + $fraction * ([lindex $values $i+1] - $value)}]
}

# Checks a query against the span of its grid and returns it as a number.
proc ::putsizer::table::Inside {table name text grid unit} {
    set value    [Argument $table $name $text]
    set least    [lindex $grid 0]
    set greatest [lindex $grid end]
    if {$value < $least || $value > $greatest} {
        error "[dict get $table path]: $name $text$unit is outside [Show $least] to [Show $greatest]$unit"
    }
    return $value
}

proc ::putsizer::table::Quantity {table quantity} {
    if {![dict exists $table data $quantity]} {
        error "[dict get $table path]: unknown quantity $quantity, known are [dict get $table quantities]"
    }
    return [dict get $table data $quantity]
}

# Vds points that carry a query, as {point weight} pairs.
proc ::putsizer::table::Points {table vds} {
    set grid [dict get $table vds]
    set vds [Inside $table vds $vds $grid " V"]
    lassign [Bracket $grid $vds] k fraction
    if {$fraction == 0.0} {
        return [list $k 1.0]
    }
    return [list $k [expr {1.0 - $fraction}] [expr {$k + 1}] $fraction]
}

# The "# KEY VALUE" lines under the title line, as {header number} with the
# number of the first line below them (one past the end when there is none).
proc ::putsizer::table::Header {path lines kind} {
    if {[lindex $lines 0] ne "# putsizer $kind table"} {
        error "$path line 1: the first line is not '# putsizer $kind table'"
    }
    set header [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] ne "#"} {
            return [list $header $number]
        }
        if {![regexp {^#\s*(\S+)\s+(\S.*?)\s*$} $line -> key value]} {
            error "$path line $number: header line '$line' is not '# KEY VALUE'"
        }
        if {[dict exists $header $key]} {
            error "$path line $number: header key $key is given twice"
        }
        dict set header $key $value
    }
    return [list $header [expr {$number + 1}]]
}

# ---------------------------------------------------------------------------
# Device tables
# ---------------------------------------------------------------------------
# The bias models read the same tables at every pass of the sizing step,
# so they take them from a cache keyed by path, modification time and size.
proc ::putsizer::table::cached {path} {
    variable loaded
    set key [list [file normalize $path]]
    if {[file exists $path]} {
        lappend key [file mtime $path] [file size $path]
    }
    if {![info exists loaded($key)]} {
        set loaded($key) [load $path]
    }
    return $loaded($key)
}

proc ::putsizer::table::load {path} {
    variable deviceKeys
    variable numberKeys
    variable columns
    variable perWidth
    variable voltageTolerance
    set lines [Lines $path]
    lassign [Header $path $lines device] header number
    set columnLine [lindex $lines $number-1]
    foreach key $deviceKeys {
        if {![dict exists $header $key]} {
            error "$path: header key $key is missing"
        }
    }
    foreach key $numberKeys {
        Number "$path: header key $key" [dict get $header $key]
    }
    set count [dict get $header vgs_points]
    if {![string is entier -strict $count] || $count < 1} {
        error "$path: header key vgs_points is '$count', which is no count"
    }
    set fingers [dict get $header fingers]
    if {![string is entier -strict $fingers] || $fingers < 1} {
        error "$path: header key fingers is '$fingers', which is no count"
    }
    set width [Number "$path: header key width_um" [dict get $header width_um]]
    set drawn [expr {[Number "$path: header key finger_um" [dict get $header finger_um]] * $fingers}]
    if {$width <= 0.0 || abs($width - $drawn) > 1e-6 * $drawn} {
        error "$path: header key width_um is [dict get $header width_um], not finger_um x fingers = [Show $drawn]"
    }
    set vdsGrid {}
    foreach word [dict get $header vds_v] {
        set vds [Number "$path: header key vds_v" $word]
        if {[llength $vdsGrid] > 0 && $vds <= [lindex $vdsGrid end]} {
            error "$path: header key vds_v does not rise at $word"
        }
        lappend vdsGrid $vds
    }

    # column line
    if {$columnLine eq ""} {
        error "$path: no column line"
    }
    set names [regexp -all -inline {\S+} $columnLine]
    foreach name $names {
        if {[incr seen($name)] > 1} {
            error "$path line $number: column $name is given twice"
        }
    }
    foreach name $columns {
        if {$name ni $names} {
            error "$path line $number: column $name is missing"
        }
    }
    set vdsColumn [lsearch -exact $names vds]
    set vgsColumn [lsearch -exact $names vgs]

    # rows
    set rows {}
    foreach line [lrange $lines $number end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "$path line $number: [llength $words] fields, expected [llength $names]"
        }
        lappend rows $number [lmap word $words {Number "$path line $number" $word}]
    }
    set expected [expr {[llength $vdsGrid] * $count}]
    if {[llength $rows] / 2 != $expected} {
        error "$path: [expr {[llength $rows] / 2}] rows, expected $expected ([llength $vdsGrid] vds points x $count vgs points)"
    }

    # grid
    set vgsGrid {}
    set row 0
    foreach {number values} $rows {
        set k [expr {$row / $count}]
        set j [expr {$row % $count}]
        set vds [lindex $values $vdsColumn]
        set vgs [lindex $values $vgsColumn]
        set expectedVds [lindex $vdsGrid $k]
        if {abs($vds - $expectedVds) > $voltageTolerance} {
            error "$path line $number: vds [Show $vds] V, expected [Show $expectedVds] V"
        }
        if {$k == 0} {
            if {$j > 0 && $vgs <= [lindex $vgsGrid end]} {
                error "$path line $number: vgs [Show $vgs] V does not rise above [Show [lindex $vgsGrid end]] V"
            }
            lappend vgsGrid $vgs
        } elseif {abs($vgs - [lindex $vgsGrid $j]) > $voltageTolerance} {
            error "$path line $number: vgs [Show $vgs] V, expected [Show [lindex $vgsGrid $j]] V as at the first vds point"
        }
        incr row
    }

    # columns by vds point
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set block {}
    foreach {number values} $rows {
        lappend block $values
        if {[llength $block] == $count} {
            set column 0
            foreach name $names {
                dict lappend data $name [lmap values $block {lindex $values $column}]
                incr column
            }
            set block {}
        }
    }

    # per-width quantities
    set quantities $names
    foreach name $perWidth {
        set derived ${name}_w
        if {$derived in $names} {
            continue
        }
        dict set data $derived [lmap point [dict get $data $name] {
            lmap value $point {expr {$value / $width}}
        }]
        lappend quantities $derived
    }

    return [dict create path $path header $header quantities $quantities \
        vds $vdsGrid vgs $vgsGrid data $data]
}

proc ::putsizer::table::header {table key} {
    set header [dict get $table header]
    if {![dict exists $header $key]} {
        error "[dict get $table path]: no header key $key, known are [dict keys $header]"
    }
    return [dict get $header $key]
}

proc ::putsizer::table::quantities {table} {
    return [dict get $table quantities]
}

# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------
proc ::putsizer::table::at {table quantity vgs vds} {
    set values [Quantity $table $quantity]
    set grid [dict get $table vgs]
    set vgs [Inside $table vgs $vgs $grid " V"]
    set points [Points $table $vds]

    lassign [Bracket $grid $vgs] i fraction
    set result 0.0
    foreach {k weight} $points {
        set result [expr {$result + $weight * [Along [lindex $values $k] $i $fraction]}]
    }
    return $result
}

# {index fraction} along Vgs where gm/ID equals gmid at one Vds point, on
# the side above the greatest gm/ID. Both ends of that side are inside.
proc ::putsizer::table::GmIdAt {table text k} {
    set gmid [Argument $table gm_id $text]
    set curve [lindex [dict get $table data gm_id] $k]
    set vds [Show [lindex [dict get $table vds] $k]]
    set vgsGrid [dict get $table vgs]

    # greatest gm/ID
    set peak 0
    set last [expr {[llength $curve] - 1}]
    for {set i 1} {$i <= $last} {incr i} {
        if {[lindex $curve $i] > [lindex $curve $peak]} {
            set peak $i
        }
    }

    # An equal or rising step above the peak leaves the Vgs undecided, so the
    # query fails rather than choose a crossing.
    for {set i $peak} {$i < $last} {incr i} {
        if {[lindex $curve $i+1] >= [lindex $curve $i]} {
            error "[dict get $table path]: gm_id is not strictly decreasing above its peak at vds $vds V (vgs [Show [lindex $vgsGrid $i+1]] V)"
        }
    }

    set least    [lindex $curve end]
    set greatest [lindex $curve $peak]
    if {$gmid < $least || $gmid > $greatest} {
        error "[dict get $table path]: gm_id $text is outside [Show $least] to [Show $greatest] at vds $vds V"
    }
    for {set i $peak} {$i < $last} {incr i} {
        set high [lindex $curve $i]
        set low  [lindex $curve $i+1]
        if {$gmid > $low} {
            return [list $i [expr {($high - $gmid) / ($high - $low)}]]
        }
    }
    return [list $last 0.0]
}

proc ::putsizer::table::AtGmId {table values gmid vds} {
    Argument $table gm_id $gmid
    set points [Points $table $vds]
    set result 0.0
    foreach {k weight} $points {
        lassign [GmIdAt $table $gmid $k] i fraction
        set result [expr {$result + $weight * [Along [lindex $values $k] $i $fraction]}]
    }
    return $result
}

proc ::putsizer::table::vgsAtGmId {table gmid vds} {
    set grid [dict get $table vgs]
    set values [lrepeat [llength [dict get $table vds]] $grid]
    return [AtGmId $table $values $gmid $vds]
}

proc ::putsizer::table::atGmId {table quantity gmid vds} {
    return [AtGmId $table [Quantity $table $quantity] $gmid $vds]
}

# ---------------------------------------------------------------------------
# Extremes
# ---------------------------------------------------------------------------
proc ::putsizer::table::range {table quantity {vds {}}} {
    set values [Quantity $table $quantity]
    if {$vds ne ""} {
        set grid [dict get $table vds]
        lassign [Bracket $grid [Inside $table vds $vds $grid " V"]] k fraction
        if {$fraction != 0.0} {
            error "[dict get $table path]: vds $vds V is not a swept point, those are [lmap point $grid {Show $point}] V"
        }
        set values [list [lindex $values $k]]
    }
    set all [concat {*}$values]
    return [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
}

# Ties keep the first table, so a list ordered by preference decides them.
proc ::putsizer::table::pick {which quantity gmid vds tables} {
    if {$which ni {least greatest}} {
        error "pick takes least or greatest, not '$which'"
    }
    if {[llength $tables] == 0} {
        error "pick of $which $quantity has no tables"
    }
    set best {}
    set index 0
    foreach table $tables {
        set value [atGmId $table $quantity $gmid $vds]
        if {$best eq {}
                || ($which eq "least" && $value < [lindex $best 1])
                || ($which eq "greatest" && $value > [lindex $best 1])} {
            set best [list $index $value]
        }
        incr index
    }
    return $best
}

# ---------------------------------------------------------------------------
# Index
# ---------------------------------------------------------------------------
# Lines of a folder's index as {number device corner finger fingers name},
# each device, corner and geometry once.
proc ::putsizer::table::index {folder} {
    set path [file join $folder index]
    set entries {}
    foreach {number words} [::putsizer::records [::putsizer::readText $path]] {
        if {[llength $words] != 5} {
            error "$path line $number: [llength $words] fields, expected 5"
        }
        lassign $words device corner finger fingers name
        if {!([::putsizer::isNumber $finger] || $finger eq "-")
                || !([string is entier -strict $fingers] || $fingers eq "-")} {
            error "$path line $number: finger size '$finger' or count '$fingers' is garbled"
        }
        foreach earlier $entries {
            lassign $earlier -> otherDevice otherCorner otherFinger otherFingers
            if {$otherDevice eq $device && $otherCorner eq $corner
                    && [::putsizer::same [list $otherFinger $otherFingers] [list $finger $fingers]]} {
                error "$path line $number: $device $corner $finger $fingers is listed twice"
            }
        }
        lappend entries [list $number $device $corner $finger $fingers $name]
    }
    if {[llength $entries] == 0} {
        error "$path: no tables listed"
    }
    return $entries
}

proc ::putsizer::table::find {folder device corner fingerUm fingers} {
    set found {}
    set listed {}
    set devices {}
    foreach entry [index $folder] {
        lassign $entry number lineDevice lineCorner lineFinger lineFingers name
        if {$lineDevice ni $devices} {
            lappend devices $lineDevice
        }
        if {$lineDevice ne $device} {
            continue
        }
        lappend listed "$lineCorner $lineFinger $lineFingers"
        if {$lineCorner eq $corner && [::putsizer::same [list $lineFinger $lineFingers] [list $fingerUm $fingers]]} {
            set found [list $number $name]
        }
    }

    set path [file join $folder index]
    if {[llength $listed] == 0} {
        error "$path: no table of $device, the index lists [join $devices {, }]"
    }
    if {$found eq {}} {
        error "$path: no table of $device $corner $fingerUm $fingers, it has [join $listed {, }]"
    }
    lassign $found number name
    set table [file join $folder $name]
    if {![file isfile $table]} {
        error "$path line $number: table $name is missing"
    }
    return $table
}

# Sub-folder of a body-bias family at one source-bulk voltage. The folder
# is named by the listed value, however vsb is written.
proc ::putsizer::table::familyFolder {folder family vsb} {
    set families $::putsizer::char::families
    if {![dict exists $families $family]} {
        error "no body-bias family '$family', the known ones are [join [dict keys $families] {, }]"
    }
    set listed [lindex [dict get $families $family] end]
    foreach value $listed {
        if {[::putsizer::same $value $vsb]} {
            return [file join $folder $family vsb$value]
        }
    }
    error "no $family tables at vsb $vsb V, the listed values are [join $listed {, }] V"
}

# ---------------------------------------------------------------------------
# Resistor tables
# ---------------------------------------------------------------------------
proc ::putsizer::table::sheet {path} {
    variable resistorKeys
    variable sheetValues
    set lines [Lines $path]
    lassign [Header $path $lines resistor] sheet number

    foreach line [lrange $lines $number-1 end] {
        if {[string trim $line] ne ""} {
            set words [regexp -all -inline {\S+} $line]
            lassign $words key value
            if {[llength $words] != 2 || $key ni $sheetValues} {
                error "$path line $number: '$line' is not one of '[join $sheetValues { VALUE', '}] VALUE'"
            }
            if {[dict exists $sheet $key]} {
                error "$path line $number: key $key is given twice"
            }
            dict set sheet $key [Number "$path line $number" $value]
        }
        incr number
    }

    foreach key [concat $resistorKeys $sheetValues] {
        if {![dict exists $sheet $key]} {
            error "$path: key $key is missing"
        }
    }
    Number "$path: header key temp_c" [dict get $sheet temp_c]
    return $sheet
}
