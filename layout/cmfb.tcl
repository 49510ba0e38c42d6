# CMFB leaf: switched-capacitor common-mode feedback (xschem cmfb.sch)
#
# Sizes and connections come from the schematic's netlist; this table holds only the
# placement, in the tokens of the OTA's table (ota.tcl). The outp side (ap, bp) sits
# left of the axis and the outn side (an, bn) right of it, mirrored. Every port leaves
# at the bottom edge; the core places the CMFB upside down below its bus.

namespace eval mdac::cmfb {
    variable spec {
        {n SWN {tap dev:MTPN dev:S2AN dev:S1AN dev:S1BN dev:S2BN dev:MI2 tap dev:MTCN
                dev:S2DN dev:S1DN dev:S1CN dev:S2CN dev:MTNN tap}}
        {p SWP {tap dev:MTPP dev:S2AP dev:S1AP dev:S1BP dev:S2BP dev:MI1 tap dev:MTCP
                dev:S2DP dev:S1DP dev:S1CP dev:S2CP dev:MTNP tap}}
        {cap CAPS {cap:CSP cap:CRP cap:CATT cap:CRN cap:CSN}}
    }
    # Sensed outputs and the control line kept apart: the quiet references vocm and vlo take
    # the trunks between outn and ctrl, and no two of them share neighbouring tracks
    variable inner {outp outn vocm vlo ctrl}
}

proc mdac::cmfb {} {
    variable root
    mdac::start cmfb
    lassign [mdac::rows::read_netlist [file join $root build spice cmfb.spice]] devs ports
    set bb [mdac::rows::leaf $devs $ports $mdac::cmfb::spec $mdac::cmfb::inner bottom]
    puts "LAYOUT cmfb rows drawn, extent [join $bb { }] um"
}
