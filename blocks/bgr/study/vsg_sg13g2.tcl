#!/usr/bin/env tclsh
#-----------------------------------------------------------------------------
# vsg_sg13g2.tcl  PMOS VSG on SG13G2 at 125 C
#-----------------------------------------------------------------------------

set dir [file join build study vsg_sg13g2]
file mkdir $dir
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
set env(PDK) ihp-sg13g2
puts [format "%-8s %10s %10s %10s" corner vsg_in_v vsg_mir_v sum_v]
foreach corner {tt ff ss} {
    set deck [file join $dir vsg_$corner.cir]
    set fh [open $deck w]
    puts $fh "* VSG of sg13_lv_pmos diodes at 125 C, mos_$corner
.lib cornerMOSlv.lib mos_$corner
.temp 125
Vdd vdd 0 1.2
Iin a 0 0.1u
Xpin a a vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
Imir b 0 0.25u
Xpmir b b vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1
.control
set num_threads=1
op
print 1.2-v(a) 1.2-v(b)
.endc
.end"
    close $fh
    set cwd [pwd]; cd $dir
    set rc [catch {exec ngspice -b [file tail $deck] 2>@1} out]
    cd $cwd
    if {![regexp {1\.2-v\(a\) = (\S+)} $out -> vin] || ![regexp {1\.2-v\(b\) = (\S+)} $out -> vmir]} {
        puts stderr "vsg_sg13g2: ngspice gave no VSG at $corner:\n$out"
        exit 1
    }
    puts [format "%-8s %10.3f %10.3f %10.3f" $corner $vin $vmir [expr {$vin + $vmir}]]
}
