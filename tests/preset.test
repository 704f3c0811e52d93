# ---------------------------------------------------------------------------
# preset.test  preset reading and checking
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set base [::putsizer::preset::load [file join $root presets base.tcl]]

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
test preset-1.1 {the base preset loads} -body {
    dict get $base kit
} -result ihp-sg13g2

test preset-1.2 {a missing file fails} -body {
    ::putsizer::preset::load [file join $cases no_such_preset.tcl]
} -returnCodes error -match glob -result {*file missing or unreadable}

test preset-1.3 {a garbled file fails} -body {
    ::putsizer::preset::load [file join $cases preset_garbled.tcl]
} -returnCodes error -match glob -result {*preset_garbled.tcl: *}

test preset-1.4 {a line without a value fails} -body {
    ::putsizer::preset::load [file join $cases preset_short_line.tcl]
} -returnCodes error -match glob -result {*must be 'preset KEY VALUE'*}

test preset-1.5 {a preset cannot run commands} -setup {
    set folder [runFolder preset-code]
    set here [pwd]
    cd $folder
} -body {
    set failed [catch {::putsizer::preset::load [file join $cases preset_with_code.tcl]} message]
    list $failed [file exists preset_ran_code]
} -cleanup {
    cd $here
} -result {1 0}

test preset-1.6 {a kit named nokit is refused, naming the key} -setup {
    set folder [runFolder preset-nokit]
    set text [readFile [file join $root presets base.tcl]]
    regsub -line {^preset kit .*$} $text {preset kit nokit} text
    writeFile [file join $folder nokit.tcl] $text
} -body {
    ::putsizer::preset::load [file join $folder nokit.tcl]
} -returnCodes error -match glob -result {*key kit names nokit*}

# ---------------------------------------------------------------------------
# Keys and ranges
# ---------------------------------------------------------------------------
test preset-2.1 {a missing key is named} -body {
    ::putsizer::preset::check [dict remove $base cascode_ratio_least]
} -returnCodes error -result {preset: key cascode_ratio_least is missing}

test preset-2.2 {an unknown key is named} -body {
    ::putsizer::preset::check [dict replace $base cs_width_um 20]
} -returnCodes error -result {preset: key cs_width_um is not a preset key}

test preset-2.3 {a key given twice is named} -setup {
    set folder [runFolder preset-twice]
    writeFile [file join $folder twice.tcl] "preset kit ihp-sg13g2\npreset kit ihp-sg13g2\n"
} -body {
    ::putsizer::preset::load [file join $folder twice.tcl]
} -returnCodes error -match glob -result {*key kit is given twice}

test preset-2.4 {a word for a number fails} -body {
    ::putsizer::preset::check [dict replace $base cs_finger_um wide]
} -returnCodes error -match glob -result {*key cs_finger_um has the value 'wide', which is no number}

test preset-2.5 {a fraction for a finger count fails} -body {
    ::putsizer::preset::check [dict replace $base lin_fingers 20.5]
} -returnCodes error -match glob -result {*key lin_fingers*no whole number}

test preset-2.6 {the greatest finger count passes} -body {
    dict get [::putsizer::preset::check [dict replace $base lin_fingers 50]] lin_fingers
} -result 50

test preset-2.7 {one finger past the greatest count fails} -body {
    ::putsizer::preset::check [dict replace $base lin_fingers 51]
} -returnCodes error -result {preset: key lin_fingers = 51 lies outside 1 to 50}

test preset-2.8 {a class factor just under the least fails} -body {
    ::putsizer::preset::check [dict replace $base class_factor 0.99]
} -returnCodes error -result {preset: key class_factor = 0.99 lies outside 1.0 to 2.0}

test preset-2.9 {a cell name with a space fails} -body {
    ::putsizer::preset::check [dict replace $base cell {rf core}]
} -returnCodes error -match glob -result {*key cell has the value 'rf core', which is no name}

test preset-2.10 {nan for a width fails} -body {
    ::putsizer::preset::check [dict replace $base cs_finger_um nan]
} -returnCodes error -match glob -result {*key cs_finger_um has the value 'nan', which is no number}

cleanupTests
