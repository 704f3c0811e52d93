# ---------------------------------------------------------------------------
# table.test  device table reader and interpolation
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [runFolder table]
set small  [::putsizer::table::load [file join $cases table_small.tbl]]
set peaks  [::putsizer::table::load [file join $cases table_peaks.tbl]]

# copy of a case with lines replaced, where an empty text drops the line
proc edited {case name edits} {
    global cases folder
    set lines [split [readFile [file join $cases $case]] \n]
    foreach number [lsort -integer -decreasing [dict keys $edits]] {
        set text [dict get $edits $number]
        if {$text eq ""} {
            set lines [lreplace $lines $number-1 $number-1]
        } else {
            lset lines $number-1 $text
        }
    }
    set path [file join $folder $name]
    writeFile $path [join $lines \n]
    return $path
}

proc loadEdited {name edits} {
    ::putsizer::table::load [edited table_small.tbl $name $edits]
}

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
test table-1.1 {the small table loads with its header and quantities} -body {
    list [::putsizer::table::header $small width_um] \
        [::putsizer::table::header $small vds_v] \
        [::putsizer::table::quantities $small]
} -result {10 {0.2 0.6} {vds vgs id gm gds gm_id id_w cgs cgd cgg cdd cdd_ac ft vdsat gm_w gds_w cgs_w cgd_w cgg_w cdd_w cdd_ac_w}}

test table-1.2 {a missing table fails} -body {
    ::putsizer::table::load [file join $cases table_none.tbl]
} -returnCodes error -match glob -result {*table_none.tbl: file missing or unreadable}

test table-1.3 {an unknown header key fails, naming the known ones} -body {
    ::putsizer::table::header $small width
} -returnCodes error -match glob -result {*table_small.tbl: no header key width, known are device corner *}

test table-1.4 {a wrong first line fails} -body {
    loadEdited first.tbl {1 {# putsizer resistor table}}
} -returnCodes error -match glob -result {*first.tbl line 1: the first line is not '# putsizer device table'}

test table-1.5 {an empty file fails} -body {
    writeFile [file join $folder empty.tbl] ""
    ::putsizer::table::load [file join $folder empty.tbl]
} -returnCodes error -match glob -result {*empty.tbl line 1: *}

test table-1.6 {a missing header key fails} -body {
    loadEdited no_width.tbl {10 {}}
} -returnCodes error -match glob -result {*no_width.tbl: header key width_um is missing}

test table-1.7 {a header key given twice fails} -body {
    loadEdited twice.tbl {3 "# corner      tt\n# corner      ss_hot"}
} -returnCodes error -match glob -result {*twice.tbl line 4: header key corner is given twice}

test table-1.8 {a header line without a value fails} -body {
    loadEdited no_value.tbl {5 {# temp_c}}
} -returnCodes error -match glob -result {*no_value.tbl line 5: header line '# temp_c' is not '# KEY VALUE'}

test table-1.9 {a garbled header number fails} -body {
    loadEdited header_nan.tbl {5 {# temp_c      nan}}
} -returnCodes error -match glob -result {*header_nan.tbl: header key temp_c: 'nan' is no number}

test table-1.10 {a vds_v that does not rise fails} -body {
    loadEdited vds_fall.tbl {11 {# vds_v       0.6 0.2}}
} -returnCodes error -match glob -result {*vds_fall.tbl: header key vds_v does not rise at 0.2}

test table-1.11 {a vgs_points that is no count fails} -body {
    loadEdited points.tbl {12 {# vgs_points  four}}
} -returnCodes error -match glob -result {*points.tbl: header key vgs_points is 'four', which is no count}

test table-1.12 {a width that is not finger width times fingers fails} -body {
    loadEdited width.tbl {10 {# width_um    20}}
} -returnCodes error -match glob -result {*width.tbl: header key width_um is 20, not finger_um x fingers = 10}

test table-1.13 {a table without a column line fails} -body {
    set lines [split [readFile [file join $cases table_small.tbl]] \n]
    writeFile [file join $folder header_only.tbl] [join [lrange $lines 0 13] \n]
    ::putsizer::table::load [file join $folder header_only.tbl]
} -returnCodes error -match glob -result {*header_only.tbl: no column line}

test table-1.14 {a column line without cdd fails} -body {
    loadEdited no_cdd.tbl {15 {vds vgs id gm gds gm_id id_w cgs cgd cgg cdd_ac ft vdsat}}
} -returnCodes error -match glob -result {*no_cdd.tbl line 15: column cdd is missing}

test table-1.14.1 {a column line without cdd_ac fails} -body {
    loadEdited no_cdd_ac.tbl {15 {vds vgs id gm gds gm_id id_w cgs cgd cgg cdd ft vdsat}}
} -returnCodes error -match glob -result {*no_cdd_ac.tbl line 15: column cdd_ac is missing}

test table-1.15 {a column given twice fails} -body {
    loadEdited two_gm.tbl {15 {vds vgs id gm gds gm_id id_w cgs cgd cgg cdd cdd_ac ft gm}}
} -returnCodes error -match glob -result {*two_gm.tbl line 15: column gm is given twice}

test table-1.16 {a row short of its vdsat fails} -body {
    loadEdited short.tbl {18 {0.2 0.8 4e-4 4e-3 3e-4 10 4e-5 3e-14 7e-15 6e-14 1.4e-14 1.4e-14 1e10}}
} -returnCodes error -match glob -result {*short.tbl line 18: 13 fields, expected 14}

test table-1.17 {a row with an extra field fails} -body {
    loadEdited long.tbl {18 {0.2 0.8 4e-4 4e-3 3e-4 10 4e-5 3e-14 7e-15 6e-14 1.4e-14 1.4e-14 1e10 0.3 0}}
} -returnCodes error -match glob -result {*long.tbl line 18: 15 fields, expected 14}

test table-1.18 {nan in a row fails} -body {
    loadEdited nan.tbl {21 {0.6 0.4 2e-4 nan 2e-4 26 2e-5 2e-14 5e-15 4e-14 1.1e-14 1.1e-14 2e10 0.16}}
} -returnCodes error -match glob -result {*nan.tbl line 21: 'nan' is no number}

test table-1.19 {inf in a row fails} -body {
    loadEdited inf.tbl {21 {0.6 0.4 2e-4 5.2e-3 2e-4 inf 2e-5 2e-14 5e-15 4e-14 1.1e-14 1.1e-14 2e10 0.16}}
} -returnCodes error -match glob -result {*inf.tbl line 21: 'inf' is no number}

test table-1.20 {a garbled number fails} -body {
    loadEdited comma.tbl {17 {0.2 0.4 1e-4 3e-3 2e-4 30 1e-5 2e-14 6e-15 4e-14 1,2e-14 1,2e-14 1.2e10 0.15}}
} -returnCodes error -match glob -result {*comma.tbl line 17: '1,2e-14' is no number}

test table-1.21 {a missing row fails on the row count} -body {
    loadEdited seven.tbl {23 {}}
} -returnCodes error -match glob -result {*seven.tbl: 7 rows, expected 8 (2 vds points x 4 vgs points)}

test table-1.22 {an extra row fails on the row count} -body {
    loadEdited nine.tbl {23 "0.6 1.2 1.2e-3 7.2e-3 5e-5 6 1.2e-4 4e-14 7e-15 6e-14 1.5e-14 1.5e-14 2e10 0.52\n0.6 1.6 1.4e-3 7e-3 4e-5 5 1.4e-4 5e-14 8e-15 7e-14 1.6e-14 1.6e-14 2e10 0.7"}
} -returnCodes error -match glob -result {*nine.tbl: 9 rows, expected 8 (2 vds points x 4 vgs points)}

test table-1.23 {a row whose vds disagrees with vds_v fails} -body {
    loadEdited wrong_vds.tbl {21 {0.2 0.4 2e-4 5.2e-3 2e-4 26 2e-5 2e-14 5e-15 4e-14 1.1e-14 1.1e-14 2e10 0.16}}
} -returnCodes error -match glob -result {*wrong_vds.tbl line 21: vds 0.2 V, expected 0.6 V}

test table-1.24 {a vgs that repeats fails} -body {
    loadEdited flat_vgs.tbl {18 {0.2 0.4 4e-4 4e-3 3e-4 10 4e-5 3e-14 7e-15 6e-14 1.4e-14 1.4e-14 1e10 0.3}}
} -returnCodes error -match glob -result {*flat_vgs.tbl line 18: vgs 0.4 V does not rise above 0.4 V}

test table-1.25 {a vgs grid that differs between vds points fails} -body {
    loadEdited other_grid.tbl {23 {0.6 1.3 1.2e-3 7.2e-3 5e-5 6 1.2e-4 4e-14 7e-15 6e-14 1.5e-14 1.5e-14 2e10 0.52}}
} -returnCodes error -match glob -result {*other_grid.tbl line 23: vgs 1.3 V, expected 1.2 V as at the first vds point}

test table-1.26 {a missing vsb_v fails} -body {
    loadEdited no_vsb.tbl {13 {}}
} -returnCodes error -match glob -result {*no_vsb.tbl: header key vsb_v is missing}

test table-1.27 {a garbled vsb_v fails} -body {
    loadEdited vsb_garbled.tbl {13 {# vsb_v       0.1x}}
} -returnCodes error -match glob -result {*vsb_garbled.tbl: header key vsb_v: '0.1x' is no number}

test table-1.28 {a source-bulk voltage reads as written} -body {
    list [::putsizer::table::header $small vsb_v] \
        [::putsizer::table::header [loadEdited vsb_body.tbl {13 {# vsb_v       0.15}}] vsb_v]
} -result {0 0.15}

test table-1.29 {a column line without vdsat fails} -body {
    loadEdited no_vdsat.tbl {15 {vds vgs id gm gds gm_id id_w cgs cgd cgg cdd cdd_ac ft}}
} -returnCodes error -match glob -result {*no_vdsat.tbl line 15: column vdsat is missing}

test table-1.30 {a garbled vdsat fails} -body {
    loadEdited vdsat_garbled.tbl {19 {0.2 1.2 8e-4 4e-3 4e-4 5 8e-5 4e-14 8e-15 8e-14 1.6e-14 1.6e-14 8e9 0.5V}}
} -returnCodes error -match glob -result {*vdsat_garbled.tbl line 19: '0.5V' is no number}

# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------
test table-2.1 {values on the grid are the stored ones} -body {
    rounded [list \
        [::putsizer::table::at $small cgg 0.8 0.6] \
        [::putsizer::table::at $small id 0 0.2] \
        [::putsizer::table::at $small ft 0.4 0.6]]
} -result {5e-14 1e-06 2e+10}

# Vgs 0.6 is halfway from 0.4 to 0.8, Vds 0.4 halfway from 0.2 to 0.6.
# id at vds 0.2 = (1e-4 + 4e-4) / 2 = 2.5e-4, at vds 0.6 = (2e-4 + 6e-4) / 2
# = 4e-4, so id = (2.5e-4 + 4e-4) / 2 = 3.25e-4.
test table-2.2 {bilinear id halfway in both voltages} -body {
    rounded [::putsizer::table::at $small id 0.6 0.4]
} -result 0.000325

# Vgs 0.5 and Vds 0.3 are a quarter of the way along their steps.
# gds at vds 0.2 = 2e-4 + 0.25 * 1e-4 = 2.25e-4, at vds 0.6 =
# 2e-4 - 0.25 * 0.5e-4 = 1.875e-4, so gds = 2.25e-4 - 0.25 * 0.375e-4
# = 2.15625e-4.
test table-2.3 {bilinear gds a quarter along both steps} -body {
    rounded [::putsizer::table::at $small gds 0.5 0.3]
} -result 0.000215625

# gm 4e-3 / 10 um = 4e-4, cgg 4e-14 / 10 um = 4e-15, id_w as stored
test table-2.4 {per-width quantities divide by width_um} -body {
    rounded [list \
        [::putsizer::table::at $small gm_w 0.8 0.2] \
        [::putsizer::table::at $small cgg_w 0.4 0.6] \
        [::putsizer::table::at $small id_w 1.2 0.6]]
} -result {0.0004 4e-15 0.00012}

test table-2.5 {an unknown quantity fails, naming the known ones} -body {
    ::putsizer::table::at $small fmax 0.6 0.4
} -returnCodes error -match glob -result {*table_small.tbl: unknown quantity fmax, known are vds vgs id gm * cdd_ac_w}

test table-2.6 {a garbled query voltage fails} -body {
    ::putsizer::table::at $small id nan 0.4
} -returnCodes error -match glob -result {*table_small.tbl: vgs 'nan' is no number}

# vdsat at vgs 0.6 is (0.15 + 0.3) / 2 = 0.225 at vds 0.2 and
# (0.16 + 0.32) / 2 = 0.24 at vds 0.6, so 0.2325 at vds 0.4.
test table-2.7 {vdsat is read as stored and interpolated like the others} -body {
    rounded [list \
        [::putsizer::table::at $small vdsat 0.8 0.2] \
        [::putsizer::table::at $small vdsat 1.2 0.6] \
        [::putsizer::table::at $small vdsat 0.6 0.4]]
} -result {0.3 0.52 0.2325}

test table-2.8 {vdsat has no per-width quantity} -body {
    ::putsizer::table::at $small vdsat_w 0.8 0.2
} -returnCodes error -match glob -result {*table_small.tbl: unknown quantity vdsat_w, known are *}

# ---------------------------------------------------------------------------
# Limits of Vgs and Vds
# ---------------------------------------------------------------------------
test table-3.1 {the ends of vgs and vds are inside} -body {
    rounded [list \
        [::putsizer::table::at $small id 0 0.2] \
        [::putsizer::table::at $small id 1.2 0.6] \
        [::putsizer::table::at $small id 0.4 0.2] \
        [::putsizer::table::at $small id 0.4 0.6]]
} -result {1e-06 0.0012 0.0001 0.0002}

# id at vgs 0.001, vds 0.2 = 1e-6 + 0.0025 * 0.99e-4 = 1.24750e-6
test table-3.2 {just inside each end of vgs and vds} -body {
    rounded [list \
        [::putsizer::table::at $small id 0.001 0.2] \
        [::putsizer::table::at $small id 1.199 0.6] \
        [::putsizer::table::at $small id 0.4 0.201] \
        [::putsizer::table::at $small id 0.4 0.599]]
} -result {1.2475e-06 0.0011985 0.00010025 0.00019975}

test table-3.3 {vgs just below the grid fails} -body {
    ::putsizer::table::at $small id -0.001 0.4
} -returnCodes error -match glob -result {*table_small.tbl: vgs -0.001 V is outside 0 to 1.2 V}

test table-3.4 {vgs just above the grid fails} -body {
    ::putsizer::table::at $small id 1.201 0.4
} -returnCodes error -match glob -result {*table_small.tbl: vgs 1.201 V is outside 0 to 1.2 V}

test table-3.5 {vds just below the sweep fails} -body {
    ::putsizer::table::at $small id 0.6 0.199
} -returnCodes error -match glob -result {*table_small.tbl: vds 0.199 V is outside 0.2 to 0.6 V}

test table-3.6 {vds just above the sweep fails} -body {
    ::putsizer::table::at $small id 0.6 0.601
} -returnCodes error -match glob -result {*table_small.tbl: vds 0.601 V is outside 0.2 to 0.6 V}

# ---------------------------------------------------------------------------
# Queries at a gm/ID
# ---------------------------------------------------------------------------
# gm/ID 20 at vds 0.2 lies between 30 at vgs 0.4 and 10 at vgs 0.8, halfway,
# so vgs 0.6; vgs 0 also has gm/ID 20 but lies below the peak. At vds 0.6 it
# lies between 26 and 16, 0.6 of the way, so vgs 0.64. Between the two, vgs
# is linear in vds: 0.62 at vds 0.4 and 0.61 at vds 0.3.
test table-4.1 {vgs at a gm/ID on the strong-inversion side} -body {
    rounded [lmap vds {0.2 0.6 0.4 0.3} {::putsizer::table::vgsAtGmId $small 20 $vds}]
} -result {0.6 0.64 0.62 0.61}

# id there: 1e-4 + 0.5 * 3e-4 = 2.5e-4 at vds 0.2, 2e-4 + 0.6 * 4e-4
# = 4.4e-4 at vds 0.6, 3.45e-4 at vds 0.4. ft at vds 0.2: 1.2e10 - 0.5 * 2e9.
test table-4.2 {quantities at a gm/ID} -body {
    rounded [list \
        [::putsizer::table::atGmId $small id 20 0.2] \
        [::putsizer::table::atGmId $small id 20 0.6] \
        [::putsizer::table::atGmId $small id 20 0.4] \
        [::putsizer::table::atGmId $small ft 20 0.2]]
} -result {0.00025 0.00044 0.000345 1.1e+10}

# gm/ID spans 5 to 30 at vds 0.2, the ends at vgs 1.2 and 0.4
test table-4.3 {the ends of gm/ID and just inside them} -body {
    rounded [list \
        [::putsizer::table::vgsAtGmId $small 30 0.2] \
        [::putsizer::table::vgsAtGmId $small 5 0.2] \
        [::putsizer::table::vgsAtGmId $small 29.9 0.2] \
        [::putsizer::table::vgsAtGmId $small 5.1 0.2]]
} -result {0.4 1.2 0.402 1.192}

test table-4.4 {gm/ID just above the peak fails} -body {
    ::putsizer::table::vgsAtGmId $small 30.01 0.2
} -returnCodes error -match glob -result {*table_small.tbl: gm_id 30.01 is outside 5 to 30 at vds 0.2 V}

test table-4.5 {gm/ID just below the last point fails} -body {
    ::putsizer::table::atGmId $small ft 4.99 0.2
} -returnCodes error -match glob -result {*table_small.tbl: gm_id 4.99 is outside 5 to 30 at vds 0.2 V}

# At vds 0.4 both bracketing points must hold the gm/ID: 28 is inside 5 to 30
# at vds 0.2 but outside 6 to 26 at vds 0.6.
test table-4.6 {between vds points each bracketing point must hold the gm/ID} -body {
    list [catch {::putsizer::table::vgsAtGmId $small 28 0.4} high] \
        [catch {::putsizer::table::vgsAtGmId $small 5.5 0.4} low] \
        [rounded [::putsizer::table::vgsAtGmId $small 26 0.4]] \
        [string map [list [file join $cases table_small.tbl] T] $high] \
        [string map [list [file join $cases table_small.tbl] T] $low]
} -result {1 1 0.44 {T: gm_id 28 is outside 6 to 26 at vds 0.6 V} {T: gm_id 5.5 is outside 6 to 26 at vds 0.6 V}}

test table-4.7 {a gm/ID query past the vds sweep fails} -body {
    ::putsizer::table::vgsAtGmId $small 20 0.601
} -returnCodes error -match glob -result {*table_small.tbl: vds 0.601 V is outside 0.2 to 0.6 V}

test table-4.8 {a garbled gm/ID fails} -body {
    ::putsizer::table::vgsAtGmId $small inf 0.2
} -returnCodes error -match glob -result {*table_small.tbl: gm_id 'inf' is no number}

# table_peaks has its greatest gm/ID 20 early at vds 0.2 (vgs 0.3) and late
# at vds 0.6 (vgs 0.9, after a lesser bump of 15 at vgs 0.3). gm/ID 14 lies
# halfway from 16 to 12 at vds 0.2, so vgs 0.75, and 0.4 of the way from 20
# to 5 at vds 0.6, so vgs 1.02. gm/ID 17 at vds 0.6 lies past the bump, at
# vgs 0.9 + 0.2 * 0.3 = 0.96.
test table-4.9 {the greatest gm/ID is found early and late} -body {
    rounded [list \
        [::putsizer::table::vgsAtGmId $peaks 14 0.2] \
        [::putsizer::table::vgsAtGmId $peaks 14 0.6] \
        [::putsizer::table::vgsAtGmId $peaks 17 0.6]]
} -result {0.75 1.02 0.96}

test table-4.10 {gm/ID rising again above its peak fails there only} -body {
    set bumpy [::putsizer::table::load [edited table_peaks.tbl bumpy.tbl \
        {19 {0.2 0.9 3e-4 3.6e-3 3e-4 17 3e-6 2.5e-13 5e-14 5e-13 1e-13 1e-13 8e9 0.36}}]]
    list [catch {::putsizer::table::vgsAtGmId $bumpy 14 0.2} message] $message \
        [catch {::putsizer::table::atGmId $bumpy ft 14 0.4}] \
        [rounded [::putsizer::table::vgsAtGmId $bumpy 14 0.6]]
} -match glob -result {1 {*bumpy.tbl: gm_id is not strictly decreasing above its peak at vds 0.2 V (vgs 0.9 V)} 1 1.02}

test table-4.11 {an equal gm/ID next to the peak fails} -body {
    set flat [::putsizer::table::load [edited table_peaks.tbl flat_top.tbl \
        {18 {0.2 0.6 1e-4 2e-3 2e-4 20 1e-6 2e-13 5e-14 4e-13 1e-13 1e-13 6e9 0.2}}]]
    ::putsizer::table::vgsAtGmId $flat 14 0.2
} -returnCodes error -match glob -result {*flat_top.tbl: gm_id is not strictly decreasing above its peak at vds 0.2 V (vgs 0.6 V)}

# gm/ID 35 at vgs 0 falls to 30 at vgs 0.4, so gm/ID 32.5 is at vgs 0.2
test table-4.12 {the greatest gm/ID on the first row} -body {
    set first [loadEdited peak_first.tbl \
        {16 {0.2 0 1e-6 3.5e-5 1e-4 35 1e-7 1e-14 5e-15 2e-14 1e-14 1e-14 1e8 0.1}}]
    rounded [list \
        [::putsizer::table::vgsAtGmId $first 35 0.2] \
        [::putsizer::table::vgsAtGmId $first 32.5 0.2]]
} -result {0 0.2}

# gm/ID rises to 30 on the last row, which leaves that single value
test table-4.13 {the greatest gm/ID on the last row} -body {
    set last [loadEdited peak_last.tbl {
        16 {0.2 0 1e-6 5e-6 1e-4 5 1e-7 1e-14 5e-15 2e-14 1e-14 1e-14 1e8 0.1}
        17 {0.2 0.4 1e-4 1e-3 2e-4 10 1e-5 2e-14 6e-15 4e-14 1.2e-14 1.2e-14 1.2e10 0.15}
        18 {0.2 0.8 4e-4 8e-3 3e-4 20 4e-5 3e-14 7e-15 6e-14 1.4e-14 1.4e-14 1e10 0.3}
        19 {0.2 1.2 8e-4 2.4e-2 4e-4 30 8e-5 4e-14 8e-15 8e-14 1.6e-14 1.6e-14 8e9 0.5}
    }]
    list [rounded [::putsizer::table::vgsAtGmId $last 30 0.2]] \
        [catch {::putsizer::table::vgsAtGmId $last 29 0.2} message] \
        [string map [list [file join $folder peak_last.tbl] T] $message]
} -result {1.2 1 {T: gm_id 29 is outside 30 to 30 at vds 0.2 V}}

# ---------------------------------------------------------------------------
# Ranges
# ---------------------------------------------------------------------------
test table-5.1 {range of a rising and of a falling column} -body {
    list [rounded [::putsizer::table::range $small gds 0.2]] \
        [rounded [::putsizer::table::range $small gds 0.6]]
} -result {{0.0001 0.0004} {5e-05 0.0003}}

test table-5.2 {range with its greatest inside the grid} -body {
    rounded [::putsizer::table::range $small gm_id 0.2]
} -result {5 30}

test table-5.3 {range over every vds point} -body {
    list [rounded [::putsizer::table::range $small gds]] \
        [rounded [::putsizer::table::range $small ft]] \
        [rounded [::putsizer::table::range $small gm_w 0.2]]
} -result {{5e-05 0.0004} {1e+08 3e+10} {2e-06 0.0004}}

test table-5.4 {range between vds points fails} -body {
    ::putsizer::table::range $small gds 0.4
} -returnCodes error -match glob -result {*table_small.tbl: vds 0.4 V is not a swept point, those are 0.2 0.6 V}

test table-5.5 {range past the vds sweep fails} -body {
    ::putsizer::table::range $small gds 0.61
} -returnCodes error -match glob -result {*table_small.tbl: vds 0.61 V is outside 0.2 to 0.6 V}

test table-5.6 {range of an unknown quantity fails} -body {
    ::putsizer::table::range $small vth
} -returnCodes error -match glob -result {*unknown quantity vth, known are *}

# ---------------------------------------------------------------------------
# Picking a table
# ---------------------------------------------------------------------------
# ft at gm/ID 14 and vds 0.2: table_small 1.2e10 - 0.8 * 2e9 = 1.04e10,
# table_peaks 6e9 + 0.5 * 2e9 = 7e9.
test table-6.1 {the greatest ft, best table first and last} -body {
    lmap tables [list [list $small $peaks] [list $peaks $small]] {
        rounded [::putsizer::table::pick greatest ft 14 0.2 $tables]
    }
} -result {{0 1.04e+10} {1 1.04e+10}}

test table-6.2 {the least ft, worst table first and last} -body {
    lmap tables [list [list $peaks $small] [list $small $peaks]] {
        rounded [::putsizer::table::pick least ft 14 0.2 $tables]
    }
} -result {{0 7e+09} {1 7e+09}}

test table-6.3 {a tie keeps the first table} -body {
    list [rounded [::putsizer::table::pick least ft 14 0.2 [list $small $small]]] \
        [rounded [::putsizer::table::pick greatest ft 14 0.2 [list $small $small]]]
} -result {{0 1.04e+10} {0 1.04e+10}}

test table-6.4 {a table that cannot reach the gm/ID fails the pick} -body {
    ::putsizer::table::pick greatest ft 25 0.2 [list $small $peaks]
} -returnCodes error -match glob -result {*table_peaks.tbl: gm_id 25 is outside 5 to 20 at vds 0.2 V}

test table-6.5 {a pick with no tables or an unknown order fails} -body {
    list [catch {::putsizer::table::pick greatest ft 14 0.2 {}} none] $none \
        [catch {::putsizer::table::pick worst ft 14 0.2 [list $small]} order] $order
} -result {1 {pick of greatest ft has no tables} 1 {pick takes least or greatest, not 'worst'}}

# ---------------------------------------------------------------------------
# Index
# ---------------------------------------------------------------------------
set char [file join $folder char]
file mkdir $char
file copy -force [file join $cases table_index] [file join $char index]
foreach name {table_small.tbl table_peaks.tbl table_rppd.tbl} {
    file copy -force [file join $cases $name] $char
}

test table-7.1 {find returns the listed table} -body {
    list [file tail [::putsizer::table::find $char sg13_lv_nmos tt 5 2]] \
        [file tail [::putsizer::table::find $char sg13_hv_nmos ss_hot 2.50 40]] \
        [file tail [::putsizer::table::find $char rppd tt - -]]
} -result {table_small.tbl table_peaks.tbl table_rppd.tbl}

test table-7.2 {no matching line names what the device has} -body {
    ::putsizer::table::find $char sg13_hv_nmos ff_cold 2.5 40
} -returnCodes error -match glob -result {*index: no table of sg13_hv_nmos ff_cold 2.5 40, it has tt 2.5 40, ss_hot 2.5 40}

test table-7.3 {an unknown device names the listed devices} -body {
    ::putsizer::table::find $char sg13_lv_pmos tt 5 2
} -returnCodes error -match glob -result {*index: no table of sg13_lv_pmos, the index lists sg13_lv_nmos, sg13_hv_nmos, rppd}

test table-7.4 {a missing index fails} -body {
    file mkdir [file join $folder no_index]
    ::putsizer::table::find [file join $folder no_index] sg13_lv_nmos tt 5 2
} -returnCodes error -match glob -result {*no_index/index: file missing or unreadable}

test table-7.5 {a garbled index line fails} -body {
    set other [file join $folder short_index]
    file mkdir $other
    writeFile [file join $other index] "sg13_lv_nmos tt 5 2 table_small.tbl\nsg13_lv_nmos tt 5 table_peaks.tbl\n"
    ::putsizer::table::find $other sg13_lv_nmos tt 5 2
} -returnCodes error -match glob -result {*short_index/index line 2: 4 fields, expected 5}

test table-7.6 {an index naming a missing table fails} -body {
    set other [file join $folder lost_table]
    file mkdir $other
    writeFile [file join $other index] "sg13_lv_nmos tt 5 2 table_small.tbl\n"
    ::putsizer::table::find $other sg13_lv_nmos tt 5 2
} -returnCodes error -match glob -result {*lost_table/index line 1: table table_small.tbl is missing}

test table-7.7 {a table listed twice fails} -body {
    set other [file join $folder twice_listed]
    file mkdir $other
    file copy -force [file join $cases table_small.tbl] $other
    writeFile [file join $other index] "sg13_lv_nmos tt 5 2 table_small.tbl\nsg13_lv_nmos tt 5.0 2 table_small.tbl\n"
    ::putsizer::table::find $other sg13_lv_nmos tt 5 2
} -returnCodes error -match glob -result {*twice_listed/index line 2: sg13_lv_nmos tt 5.0 2 is listed twice}

test table-7.8 {a garbled finger count in the index fails} -body {
    set other [file join $folder count_index]
    file mkdir $other
    writeFile [file join $other index] "sg13_lv_nmos tt 5 two table_small.tbl\n"
    ::putsizer::table::find $other sg13_lv_nmos tt 5 2
} -returnCodes error -match glob -result {*count_index/index line 1: finger size '5' or count 'two' is garbled}

# ---------------------------------------------------------------------------
# Resistor tables
# ---------------------------------------------------------------------------
proc sheetEdited {name edits} {
    ::putsizer::table::sheet [edited table_rppd.tbl $name $edits]
}

test table-8.1 {the rppd table reads} -body {
    set sheet [::putsizer::table::sheet [file join $cases table_rppd.tbl]]
    lmap key {rsh_ohm_sq rend_ohm_um corner res} {dict get $sheet $key}
} -result {259.8 36.1 tt typ}

test table-8.2 {a missing resistor table fails} -body {
    ::putsizer::table::sheet [file join $cases table_rppd_none.tbl]
} -returnCodes error -match glob -result {*table_rppd_none.tbl: file missing or unreadable}

test table-8.3 {a device table read as a resistor table fails} -body {
    ::putsizer::table::sheet [file join $cases table_small.tbl]
} -returnCodes error -match glob -result {*table_small.tbl line 1: the first line is not '# putsizer resistor table'}

test table-8.4 {a missing end resistance fails} -body {
    sheetEdited no_rend.tbl {9 {}}
} -returnCodes error -match glob -result {*no_rend.tbl: key rend_ohm_um is missing}

test table-8.5 {a missing header key fails} -body {
    sheetEdited no_res.tbl {5 {}}
} -returnCodes error -match glob -result {*no_res.tbl: key res is missing}

test table-8.6 {nan as sheet resistance fails} -body {
    sheetEdited rsh_nan.tbl {8 {rsh_ohm_sq    nan}}
} -returnCodes error -match glob -result {*rsh_nan.tbl line 8: 'nan' is no number}

test table-8.7 {a value given twice fails} -body {
    sheetEdited rsh_twice.tbl {8 "rsh_ohm_sq    259.8\nrsh_ohm_sq    260.1"}
} -returnCodes error -match glob -result {*rsh_twice.tbl line 9: key rsh_ohm_sq is given twice}

test table-8.8 {an unknown line fails} -body {
    sheetEdited unknown.tbl {9 {rend_ohm     36.1}}
} -returnCodes error -match glob -result {*unknown.tbl line 9: 'rend_ohm     36.1' is not one of *}

# ---------------------------------------------------------------------------
# Body-bias family folders
# ---------------------------------------------------------------------------
test table-9.1 {a listed vsb gives its folder, however it is written} -body {
    lmap vsb {1.5e-1 0.15 0 0.0 0.30} {::putsizer::table::familyFolder tables ref $vsb}
} -result {tables/ref/vsb0.15 tables/ref/vsb0.15 tables/ref/vsb0 tables/ref/vsb0 tables/ref/vsb0.3}

test table-9.2 {a vsb just off a listed one fails, naming the listed ones} -body {
    ::putsizer::table::familyFolder tables ref 0.1501
} -returnCodes error -result {no ref tables at vsb 0.1501 V, the listed values are 0, 0.15, 0.3 V}

test table-9.3 {a vsb of the wrong sign fails} -body {
    ::putsizer::table::familyFolder tables ref -0.15
} -returnCodes error -result {no ref tables at vsb -0.15 V, the listed values are 0, 0.15, 0.3 V}

test table-9.4 {a garbled vsb fails} -body {
    ::putsizer::table::familyFolder tables ref 0.15x
} -returnCodes error -result {no ref tables at vsb 0.15x V, the listed values are 0, 0.15, 0.3 V}

test table-9.5 {each family gives the folder of a listed vsb, however it is written} -body {
    lmap {family vsb} {cascode 6e-1 cascode 0.60 cascode 0 cascode 0.9 pmos 0 pmos 0.0 ref 1.5e-1} {
        ::putsizer::table::familyFolder tables $family $vsb
    }
} -result {tables/cascode/vsb0.6 tables/cascode/vsb0.6 tables/cascode/vsb0 tables/cascode/vsb0.9 tables/pmos/vsb0 tables/pmos/vsb0 tables/ref/vsb0.15}

test table-9.6 {an unknown family fails, naming the known ones} -body {
    list [catch {::putsizer::table::familyFolder tables nmos 0} unknown] $unknown \
        [catch {::putsizer::table::familyFolder tables Cascode 0.6} capital] $capital \
        [catch {::putsizer::table::familyFolder tables {} 0} empty] $empty
} -result {1 {no body-bias family 'nmos', the known ones are ref, cascode, pmos, feed} 1 {no body-bias family 'Cascode', the known ones are ref, cascode, pmos, feed} 1 {no body-bias family '', the known ones are ref, cascode, pmos, feed}}

test table-9.7 {a cascode vsb just off a listed one fails, naming the cascode values} -body {
    list [catch {::putsizer::table::familyFolder tables cascode 0.9001} above] $above \
        [catch {::putsizer::table::familyFolder tables cascode 0.5999} below] $below
} -result {1 {no cascode tables at vsb 0.9001 V, the listed values are 0, 0.3, 0.6, 0.9 V} 1 {no cascode tables at vsb 0.5999 V, the listed values are 0, 0.3, 0.6, 0.9 V}}

test table-9.8 {a vsb listed for another family fails} -body {
    list [catch {::putsizer::table::familyFolder tables pmos 0.3} pmos] $pmos \
        [catch {::putsizer::table::familyFolder tables ref 0.6} ref] $ref
} -result {1 {no pmos tables at vsb 0.3 V, the listed values are 0 V} 1 {no ref tables at vsb 0.6 V, the listed values are 0, 0.15, 0.3 V}}

test table-9.9 {a garbled or negative cascode vsb fails} -body {
    list [catch {::putsizer::table::familyFolder tables cascode 0.6x} garbled] $garbled \
        [catch {::putsizer::table::familyFolder tables cascode -0.6} negative] $negative
} -result {1 {no cascode tables at vsb 0.6x V, the listed values are 0, 0.3, 0.6, 0.9 V} 1 {no cascode tables at vsb -0.6 V, the listed values are 0, 0.3, 0.6, 0.9 V}}

cleanupTests
