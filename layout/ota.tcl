# OTA leaf: folded-cascode first stage with class-AB output stage (xschem ota.sch)
#
# Sizes and connections come from the schematic's netlist; this table holds only the
# placement. Rows are listed from the bottom (vss side) to the top. Tokens:
#   dev:NAME:K    one unit of K fingers of NAME ("all" = every finger in one unit)
#   dummy:NAME:K  a dummy of K fingers sized like NAME, every terminal on the rail
#   tap           a substrate (n rows) or n-well (p rows) tap strip
#   cap:NAME, res:NAME (with :x, mirrored: the cap's top plate tab at its left, the
#                 resistor's first terminal at its right)
# The p half sits left of the axis (x = 0) and the n half right of it, mirrored.
# Every port leaves at the bottom edge, towards the core's bus; the inputs leave at the
# right, next to the switches' summing nodes.

namespace eval mdac::ota {
    variable spec {
        {n MISCN {tap dev:MS10 dev:MS8 dev:MRFPN dev:MRL dev:MRLC dev:MRK dev:MNK dev:MRC tap
                  dev:MC1 dev:MNBC dev:MI2 dev:MS5 dev:MS14 dev:MS6
                  dev:MRFNN dev:MS9 dev:MS11 tap}}
        {n CASN {tap dev:MN2P:all tap dummy:MCAP:2 dev:MCAP:4 dev:MCAN:4 dev:MCAN:4 dev:MCAP:4 tap
                 dev:MCAN:4 dev:MCAP:4 dev:MCAP:4 dev:MCAN:4 dummy:MCAP:2 tap dev:MN2N:all tap}}
        {n FOLDA {tap dummy:MLP:2 dev:MLP:7 tap dev:MLN:7 tap dev:MLN:7 tap dev:MLP:7 dummy:MLP:2 tap}}
        {n FOLDB {tap dummy:MLP:2 dev:MLN:7 tap dev:MLP:7 tap dev:MLP:7 tap dev:MLN:7 dummy:MLP:2 tap}}
        {cap COMP {res:RCP:x cap:CCP:x cap:CCN res:RCN}}
        {p INPUT {tap dev:M0:11 gap tap:tail dummy:M1P:2:tail dev:M1P:7 dev:M1N:7 tap:tail dev:M1N:7 dev:M1P:7
                  dummy:M1P:2:tail tap:tail gap dev:M0:11 tap}}
        {p SRCP {tap dev:MC3P:all tap dummy:MC4P:2 dev:MC4P:4 dev:MC4N:4 tap dev:MC4N:4 dev:MC4P:4 dummy:MC4P:2
                 tap dev:MC3N:all tap}}
        {p OUTP {tap dev:MP2CP:all dev:MP2AP:all tap dummy:MKP:2 dev:MKP:4 dev:MKN:4 tap dev:MKN:4 dev:MKP:4
                 dummy:MKP:2 tap dev:MP2AN:all dev:MP2CN:all tap}}
        {cap CAB {cap:CABP cap:CABN}}
        {p MISCP {tap dev:MS3 dev:MRFPP dev:MB dev:MPL dev:MPK dev:MPKD dev:MPC tap dev:MC2 dev:MBC
                  dev:MI1 dev:MS1 dev:MS2 dev:MS16 dev:MS12 dev:MRFNP dev:MS4 tap}}
        {res RESP {res:RHP}}
        {res RESN {res:RHN}}
        {cap BIAS {cap:CBC cap:CREF}}
    }
    # Sensitive nets, whose trunks go nearest the rows: the inputs, folding (compensation)
    # nodes, first-stage outputs and outputs
    variable inner {inp inn fp fn xp xn outp outn}
    # Bias nets set between neighbouring sensitive trunks as shields: side by side, each input's
    # trunk took 12 fF from the other input's and from a folding node's, and the first-stage
    # output's 9 fF from the folding node's, which bypasses the cascode. The inputs and the
    # bias nets other than vbn and vcas leave at the right edge, so that each side has a
    # shield for each pair of neighbours.
    variable quiet {vbn vcas vcasp ibias vcmref vbc}
    # The first-stage output's trunk stays beside the output's: their 15 fF, a small Miller
    # capacitor around the output stage, gave 0.5 to 0.8 degree of phase margin in the loop
    # bench of the extracted OTA (doc/notes/layout-ota-cmfb.md)
    variable pairs {{xp outp} {xn outn}}
}

proc mdac::ota {} {
    variable root
    mdac::start ota
    lassign [mdac::rows::read_netlist [file join $root build spice ota.spice]] devs ports
    set bb [mdac::rows::leaf $devs $ports $mdac::ota::spec $mdac::ota::inner bottom {inp inn vcasp ibias vcmref vbc} $mdac::ota::quiet $mdac::ota::pairs]
    puts "LAYOUT ota rows drawn, extent [join $bb { }] um"
}
