# The tools bottomplate-kit needs (make deps). Installs what Debian or PyPI can give when it
# is missing, and fails, naming it, on anything still missing: a check never passes on an
# absent tool.
set need {
    magic    magic        {Magic VLSI layout editor}
    netgen   netgen-lvs   {netgen LVS}
    xschem   xschem       {xschem schematic editor}
    ngspice  ngspice      {ngspice simulator}
    klayout  klayout      {KLayout}
    rsync    rsync        {rsync (make lock)}
    python3  python3      {Python 3}
    signoff  {}           {the machine's sign-off command; its last line decides}
}
set missing {}
set apt {}
foreach {cmd pkg what} $need {
    if {[auto_execok $cmd] eq ""} {
        if {$pkg ne ""} { lappend apt $pkg } else { lappend missing "$cmd ($what)" }
    }
}
if {[catch {package require tcltest 2}]} { lappend apt tcllib }
if {[llength $apt]} {
    puts "deps: installing [join $apt { }]"
    if {[catch {exec apt-get update -qq >@ stdout 2>@ stderr} e]} { puts "deps: apt-get update: $e" }
    if {[catch {exec apt-get install -y -qq {*}$apt >@ stdout 2>@ stderr} e]} { puts "deps: apt-get install: $e" }
    foreach {cmd pkg what} $need {
        if {$pkg in $apt && [auto_execok $cmd] eq ""} { lappend missing "$cmd ($what)" }
    }
}
if {[auto_execok python3] ne "" && [catch {exec python3 -c "import numpy"}]} {
    puts "deps: installing numpy"
    catch {exec python3 -m pip install -q numpy >@ stdout 2>@ stderr}
    if {[catch {exec python3 -c "import numpy"}]} { lappend missing "numpy for python3" }
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) sky130A]]} {
    lappend missing "the sky130A kit under PDK_ROOT"
}
if {[llength $missing]} {
    puts "deps: missing: [join $missing {; }]"
    exit 1
}
