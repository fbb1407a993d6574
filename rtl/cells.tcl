# ----------------------------------------------------------------------------
# cells.tcl   link_logic mapped on the asap7 SS RVT cells
# ----------------------------------------------------------------------------

yosys -import

# ============================================================================
# Cells of the stock flow's synthesis at CORNER = WC
# ============================================================================

set top       link_logic
set flow      /opt/orfs/flow
if {[info exists ::env(ORFS_FLOW)]} {
    set flow $::env(ORFS_FLOW)
}
set platform  $flow/platforms/asap7
set lib_dir   $platform/lib/NLDM
set libraries [list \
    $lib_dir/asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz \
    $lib_dir/asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz \
    $lib_dir/asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz \
    $lib_dir/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib \
    $lib_dir/asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz]
set dont_use  [list *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*]
set period    2000

# The script fails rather than count a design read without its cells.
foreach library $libraries {
    if {![file exists $library]} {
        error "cells.tcl: Liberty file $library is missing"
    }
}

set lib_args {}
foreach library $libraries {
    lappend lib_args -liberty $library
}
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

# Output folder and sources
set out [pwd]
if {[info exists ::env(CELLS_OUT)]} {
    set out $::env(CELLS_OUT)
}
set sources [lsort [glob [file join [file dirname [file normalize [info script]]] *.sv]]]

# ============================================================================
# Read
# ============================================================================

read_liberty -overwrite -setattr liberty_cell -lib {*}$libraries
read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top $top {*}$sources
setattr -unset init
hierarchy -check -top $top
opt_clean -purge

# ============================================================================
# Generic synthesis, flat
# ============================================================================

set extra_map [list -extra-map $flow/platforms/common/lcu_kogge_stone.v]
synth -flatten -run :fine {*}$extra_map
synth -top $top -run fine: {*}$extra_map
chformal -remove
delete t:\$print
opt -purge

# ============================================================================
# Mapping
# ============================================================================

# Adders and latches
extract_fa
techmap -map $platform/yoSys/cells_adders_R.v
techmap
opt -fast -purge
techmap -map $platform/yoSys/cells_latch_R.v

# Flip-flops and logic
dfflibmap {*}$lib_args {*}$dont_use_args
opt
setundef -zero

set constraints [file join $out abc.constr]
set file [open $constraints w]
puts $file "set_driving_cell BUFx2_ASAP7_75t_R"
puts $file "set_load 3.898"
close $file
abc -script $flow/scripts/abc_speed.script {*}$lib_args {*}$dont_use_args \
    -constr $constraints -D $period

splitnets
opt_clean -purge
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
insbuf -buf BUFx2_ASAP7_75t_R A Y

# ============================================================================
# Report
# ============================================================================

check -assert -mapped
tee -q -o [file join $out stat.json] stat -json {*}$lib_args
tee -o [file join $out stat.txt] stat {*}$lib_args
