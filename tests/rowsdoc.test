# ---------------------------------------------------------------------------
# rowsdoc.test  specification rows on the schematic netlist
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [runFolder rowsdoc]
set limits [dict create \
    gain  {name gain figure sp.gain min 15 unit dB} \
    noise {name noise figure sp.noise max 3 unit dB stretch true}]

# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------
test rowsdoc-1.1 {the least value of a min row is its worst, coming first} -body {
    lindex [::putsizer::rowsdoc::judge $limits {{gain tt 16 dB schematic} {gain ss_hot 20 dB schematic}}] 0
} -result {gain {at least 15} 16 tt dB met}

test rowsdoc-1.2 {the least value of a min row is its worst, coming second} -body {
    lindex [::putsizer::rowsdoc::judge $limits {{gain ss_hot 20 dB schematic} {gain tt 16 dB schematic}}] 0
} -result {gain {at least 15} 16 tt dB met}

test rowsdoc-1.3 {the greatest value of a max row is its worst, in both orders} -body {
    list [lindex [::putsizer::rowsdoc::judge $limits {{noise tt 1 dB schematic} {noise ff_cold 2 dB schematic}}] 1] \
         [lindex [::putsizer::rowsdoc::judge $limits {{noise ff_cold 2 dB schematic} {noise tt 1 dB schematic}}] 1]
} -result {{noise {at most 3} 2 ff_cold dB {met (stretch)}} {noise {at most 3} 2 ff_cold dB {met (stretch)}}}

test rowsdoc-1.4 {a value just past a min limit is missed, one at it met} -body {
    list [lindex [::putsizer::rowsdoc::judge $limits {{gain tt 14.999 dB schematic}}] 0 end] \
         [lindex [::putsizer::rowsdoc::judge $limits {{gain tt 15 dB schematic}}] 0 end]
} -result {missed met}

test rowsdoc-1.5 {a value just past a max limit is missed} -body {
    lindex [::putsizer::rowsdoc::judge $limits {{noise tt 3.001 dB schematic}}] 1 end
} -result {missed (stretch)}

test rowsdoc-1.6 {a row without a value is not measured} -body {
    lindex [::putsizer::rowsdoc::judge $limits {}] 0
} -result {gain {at least 15} {} {} dB {not measured}}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
test rowsdoc-2.1 {the benches of the sign-off configuration are read in order} -body {
    lrange [::putsizer::rowsdoc::benches [file join $root signoff driver.toml]] 0 1
} -result {sp predict}

test rowsdoc-2.2 {the rows of the limits file are read with their bounds} -body {
    set rows [::putsizer::rowsdoc::limits [file join $root signoff driver.limits.toml]]
    list [dict get $rows op1db_dbm min] [dict get $rows imd3_dbc max] [dict get $rows imd3_dbc stretch]
} -result {6 -30 true}

test rowsdoc-2.3 {a values file is read} -setup {
    writeFile [file join $folder values.csv] "row,where,value,unit,netlist\ngain,tt,16.5,dB,schematic\n"
} -body {
    ::putsizer::rowsdoc::values [file join $folder values.csv]
} -result {{gain tt 16.5 dB schematic}}

test rowsdoc-2.4 {a values file without its column line fails} -setup {
    writeFile [file join $folder headless.csv] "gain,tt,16.5,dB,schematic\n"
} -body {
    ::putsizer::rowsdoc::values [file join $folder headless.csv]
} -returnCodes error -match glob -result {*headless.csv: the first line is not the column line of a values file}

test rowsdoc-2.5 {a garbled value fails} -setup {
    writeFile [file join $folder garbled.csv] "row,where,value,unit,netlist\ngain,tt,nan,dB,schematic\n"
} -body {
    ::putsizer::rowsdoc::values [file join $folder garbled.csv]
} -returnCodes error -match glob -result {*garbled.csv: 'nan' of gain is no number}

test rowsdoc-2.6 {a short line fails} -setup {
    writeFile [file join $folder short.csv] "row,where,value,unit,netlist\ngain,tt,16.5\n"
} -body {
    ::putsizer::rowsdoc::values [file join $folder short.csv]
} -returnCodes error -match glob -result {*short.csv: cannot read 'gain,tt,16.5'}

test rowsdoc-2.7 {a missing values file fails} -body {
    ::putsizer::rowsdoc::values [file join $folder no_such.csv]
} -returnCodes error -match glob -result {*file missing or unreadable}

test rowsdoc-2.8 {a configuration without benches fails} -setup {
    writeFile [file join $folder empty.toml] "name = \"x\"\n"
} -body {
    ::putsizer::rowsdoc::benches [file join $folder empty.toml]
} -returnCodes error -match glob -result {*empty.toml names no bench}

cleanupTests
