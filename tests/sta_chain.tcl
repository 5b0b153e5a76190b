# OpenSTA on two ovr_srdff_1 with the typical Liberty: every scan and
# retention check of the first cell, with B rising $env(B_AFTER_A) ns after
# A falls.
set root $env(OVRGEN_ROOT)
set b_after_a $env(B_AFTER_A)

read_liberty [file join $root views lib ovrgen_typ_1p20V_25C.lib]
read_verilog [file join $root tests cases sta_chain.v]
link_design sta_chain
source [file join $root tests cases sta_chain.sdc]

foreach pin {SI B RESTORE} {
    report_checks -to first/$pin -path_delay min_max -group_path_count 4
}
report_check_types -min_pulse_width -verbose
