# ---------------------------------------------------------------------------
# corners.test  corner tables of the limits files
# ---------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [runFolder corners]

# A limits file of one kit line and the given corner tables.
proc limitsFile {name kit args} {
    global folder
    set lines [list "kit = \"$kit\"" ""]
    foreach corner $args {
        lappend lines {[[corner]]} {*}$corner ""
    }
    set path [file join $folder $name.toml]
    writeFile $path [join $lines \n]
    return $path
}

set typical {{name = "tt"} {process = "tt"} {vdd = 1.80} {temp = 27}}

# ---------------------------------------------------------------------------
# The locked corners
# ---------------------------------------------------------------------------
test corners-1.1 {the driver's three corners, with their passive corners} -body {
    set list [::putsizer::corners::load [file join $root signoff driver.limits.toml]]
    list [dict get $list kit] [lmap corner [dict get $list corners] {
        dict values [dict filter $corner key name process vdd temp res]
    }]
} -result {ihp-sg13g2 {{tt tt 1.80 27 typ} {ss_hot ss 1.71 85 wcs} {ff_cold ff 1.89 -40 bcs}}}

test corners-1.2 {each process finds its one corner} -body {
    set list [::putsizer::corners::load [file join $root signoff driver.limits.toml]]
    lmap process {tt ss ff} {dict get [::putsizer::corners::forProcess $list $process] name}
} -result {tt ss_hot ff_cold}

test corners-1.3 {tables after the corners are skipped whole} -body {
    set path [limitsFile tail ihp-sg13g2 $typical]
    set channel [open $path a]
    puts $channel "\[\[spec\]\]\nname = \"s21_db\"\nmin = 15\nabout = \"a = b\""
    close $channel
    llength [dict get [::putsizer::corners::load $path] corners]
} -result 1

# ---------------------------------------------------------------------------
# Kits and processes
# ---------------------------------------------------------------------------
test corners-2.1 {a kit that is not on this machine is refused} -body {
    ::putsizer::corners::load [limitsFile nokit nokit $typical]
} -returnCodes error -match glob -result "*nokit.toml: kit 'nokit' is not one of ihp-sg13g2"

test corners-2.2 {a process that the kit lacks is refused} -body {
    ::putsizer::corners::load [limitsFile noprocess ihp-sg13g2 \
        {{name = "xx"} {process = "xx"} {vdd = 1.8} {temp = 27}}]
} -returnCodes error -match glob -result "*noprocess.toml line 3: the kit has no process 'xx' in cornerMOSlv and cornerMOShv"

test corners-2.3 {a mismatch section is no process} -body {
    ::putsizer::corners::load [limitsFile mismatch ihp-sg13g2 \
        {{name = "tt"} {process = "tt_mismatch"} {vdd = 1.8} {temp = 27}}]
} -returnCodes error -match glob -result "*the kit has no process 'tt_mismatch'*"

test corners-2.4 {a resistor corner that the kit lacks is refused} -body {
    ::putsizer::corners::load [limitsFile nores ihp-sg13g2 [concat $typical {{res = "slow"}}]]
} -returnCodes error -match glob -result "*line 3: the kit has no res corner 'slow'"

test corners-2.5 {a file with no kit line is refused} -body {
    set path [file join $folder nokitline.toml]
    writeFile $path "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n"
    ::putsizer::corners::load $path
} -returnCodes error -match glob -result "*: no kit line"

# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------
test corners-3.1 {a missing file fails} -body {
    ::putsizer::corners::load [file join $folder none.toml]
} -returnCodes error -match glob -result "*none.toml: file missing or unreadable"

test corners-3.2 {a corner without a supply fails} -body {
    ::putsizer::corners::load [limitsFile novdd ihp-sg13g2 [lreplace $typical 2 2]]
} -returnCodes error -match glob -result "*line 3: corner has no 'vdd'"

test corners-3.3 {a supply that is no number fails} -body {
    ::putsizer::corners::load [limitsFile badvdd ihp-sg13g2 [lreplace $typical 2 2 {vdd = "1.8"}]]
} -returnCodes error -match glob -result "*line 6: '\"1.8\"' is no number"

test corners-3.4 {an unreadable line fails} -body {
    ::putsizer::corners::load [limitsFile garbled ihp-sg13g2 [concat $typical {{cap typ}}]]
} -returnCodes error -match glob -result "*line 8: cannot read 'cap typ'"

test corners-3.5 {an unknown key fails} -body {
    ::putsizer::corners::load [limitsFile unknown ihp-sg13g2 [concat $typical {{supply = 1.8}}]]
} -returnCodes error -match glob -result "*line 8: unknown corner key 'supply'"

test corners-3.6 {a key given twice fails} -body {
    ::putsizer::corners::load [limitsFile twice ihp-sg13g2 [concat $typical {{temp = 85}}]]
} -returnCodes error -match glob -result "*line 8: corner key 'temp' given twice"

test corners-3.7 {a file with no corner fails} -body {
    ::putsizer::corners::load [limitsFile empty ihp-sg13g2]
} -returnCodes error -match glob -result "*empty.toml: no \\\[\\\[corner\\\]\\\] table"

test corners-3.8 {a corner name given twice fails} -body {
    ::putsizer::corners::load [limitsFile samename ihp-sg13g2 $typical $typical]
} -returnCodes error -match glob -result "*line 9: corner 'tt' given twice"

# ---------------------------------------------------------------------------
# Lookup by process
# ---------------------------------------------------------------------------
test corners-4.1 {two corners of one process are ambiguous} -body {
    set list [::putsizer::corners::load [limitsFile twoslow ihp-sg13g2 \
        {{name = "ss_hot"} {process = "ss"} {vdd = 1.71} {temp = 85}} \
        {{name = "ss_cold"} {process = "ss"} {vdd = 1.71} {temp = -40}}]]
    ::putsizer::corners::forProcess $list ss
} -returnCodes error -result "2 corners of process 'ss'"

test corners-4.2 {a process with no corner fails} -body {
    ::putsizer::corners::forProcess [::putsizer::corners::load [limitsFile onlytt ihp-sg13g2 $typical]] ff
} -returnCodes error -result "no corner of process 'ff'"

# ---------------------------------------------------------------------------
# Specification rows
# ---------------------------------------------------------------------------
proc specFile {name lines} {
    global folder
    set path [file join $folder $name.toml]
    writeFile $path "kit = \"ihp-sg13g2\"\n\n[join $lines \n]\n"
    return $path
}

test corners-5.1 {the bounds of the driver's OP1dB and supply rows} -body {
    set path [file join $root signoff driver.limits.toml]
    list [::putsizer::corners::bound $path op1db_dbm min] [::putsizer::corners::bound $path idd_p1db_ma max]
} -result {6 25}

test corners-5.2 {a row that is not there fails} -body {
    ::putsizer::corners::bound [file join $root signoff driver.limits.toml] nokit_db min
} -returnCodes error -match glob -result {*holds 0 specification rows named 'nokit_db'}

test corners-5.3 {a row without the bound asked for fails} -body {
    ::putsizer::corners::bound [file join $root signoff driver.limits.toml] op1db_dbm max
} -returnCodes error -match glob -result {*the row 'op1db_dbm' has no max}

test corners-5.4 {a garbled bound fails} -body {
    ::putsizer::corners::bound [specFile garbledbound {{[[spec]]} {name = "gain_db"} {min = 15x}}] gain_db min
} -returnCodes error -match glob -result {*the min of 'gain_db' is '15x', no number}

test corners-5.5 {a row given twice fails} -body {
    ::putsizer::corners::bound [specFile twicebound {{[[spec]]} {name = "gain_db"} {min = 15} {[[spec]]} {name = "gain_db"} {min = 16}}] gain_db min
} -returnCodes error -match glob -result {*holds 2 specification rows named 'gain_db'}

test corners-5.6 {a line that cannot be read inside a row fails} -body {
    ::putsizer::corners::bound [specFile brokenbound {{[[spec]]} {name = "gain_db"} {min 15}}] gain_db min
} -returnCodes error -match glob -result {*line 5: cannot read 'min 15'}

test corners-5.7 {a bound other than min or max is refused} -body {
    ::putsizer::corners::bound [file join $root signoff driver.limits.toml] op1db_dbm typ
} -returnCodes error -result {bound 'typ' is neither min nor max}

# ---------------------------------------------------------------------------
# Bench parameters
# ---------------------------------------------------------------------------
test corners-6.1 {the params of every corner are read} -body {
    ::putsizer::corners::parameters [file join $root signoff driver.limits.toml]
} -result {tt {q_ind 15 q_cap 50 k_balun 0.8} ss_hot {q_ind 15 q_cap 50 k_balun 0.8} ff_cold {q_ind 15 q_cap 50 k_balun 0.8}}

test corners-6.2 {a parameter that is no number fails} -setup {
    set folder [runFolder corners-params]
    writeFile [file join $folder garbled.toml] "kit = \"ihp-sg13g2\"\n\[\[corner\]\]\nname = \"tt\"\nparams = {q_ind = fifteen}\n"
} -body {
    ::putsizer::corners::parameters [file join $folder garbled.toml]
} -returnCodes error -match glob -result {*cannot read the parameter 'q_ind = fifteen'}

test corners-6.3 {named corners come in the limits file's order} -body {
    lmap corner [::putsizer::corners::named [file join $root signoff driver.limits.toml] {ff_cold tt}] {dict get $corner name}
} -result {tt ff_cold}

test corners-6.4 {a corner the limits file lacks fails} -body {
    ::putsizer::corners::named [file join $root signoff driver.limits.toml] {tt nokit_hot}
} -returnCodes error -match glob -result {*lacks one of the corners tt, nokit_hot}

cleanupTests
