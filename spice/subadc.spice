* Sub-ADC

.subckt subadc vdd vss vinp vinn resp resn selvin selvinb strobe vtp vtn hi lo

* Input mux, transmission gates
XMVPN cp selvin vinp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMVPP cp selvinb vinp vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMVNN cn selvin vinn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMVNP cn selvinb vinn vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMRPN cp selvinb resp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMRPP cp selvin resp vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMRNN cn selvinb resn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMRNP cn selvin resn vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1

* Threshold mux, a copy of the input mux with both inputs on the tap. The
* threshold gates then see the same source impedance and kickback as the
* signal gates, so the kick shifts both pairs alike and the flip point stays put.
XMTPN vtpl vdd vtp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMTPP vtpl vss vtp vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMTPNO vtpl vss vtp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMTPPO vtpl vdd vtp vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMTNN vtnl vdd vtn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMTNP vtnl vss vtn vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMTNNO vtnl vss vtn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMTNPO vtnl vdd vtn vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1

* Local hold capacitors, they take the kick charge during the decision
XCCP cp vss cap_cmim w=12u l=12u m=1
XCCN cn vss cap_cmim w=12u l=12u m=1
XCTP vtpl vss cap_cmim w=12u l=12u m=1
XCTN vtnl vss cap_cmim w=12u l=12u m=1

* Wire estimates, mux to both comparators
XCWCP cp vss cparasitic C=10f
XCWCN cn vss cparasitic C=10f
XCWTP vtpl vss cparasitic C=10f
XCWTN vtnl vss cparasitic C=10f

* Comparators at +Vref/4 and -Vref/4
XHI vdd vss cp cn vtpl vtnl strobe hi hib strongarm
XLO vdd vss cn cp vtpl vtnl strobe lo lob strongarm

.ends subadc
