* Test input: the bias netlist of design/bias.toml with the start-up injectors
* MPST and MPSC removed, so that the start-up bench must find no start.
.subckt bias reset iref ivco preset vdd vss
*.PININFO reset:I iref:B ivco:B preset:B vdd:B vss:B
XMN1 s1 x vss vss sg13_lv_nmos w=2.44u l=4.0u ng=2 m=1
XMN1C y vc s1 vss sg13_lv_nmos w=8.0u l=0.5u ng=2 m=1
XMNY y y vss vss sg13_lv_nmos w=1.22u l=4.0u ng=2 m=1
XMNRA r y vss vss sg13_lv_nmos w=0.61u l=4.0u ng=1 m=1
XMNRB r y vss vss sg13_lv_nmos w=0.61u l=4.0u ng=1 m=1
XMNRC vbp vc r vss sg13_lv_nmos w=4.0u l=0.5u ng=1 m=1
XMPD vbp vbp vdd vdd sg13_lv_pmos w=8.12u l=2.0u ng=2 m=1
XMPQA x vbp vdd vdd sg13_lv_pmos w=4.06u l=2.0u ng=1 m=1
XMPQB x vbp vdd vdd sg13_lv_pmos w=4.06u l=2.0u ng=1 m=1
XMPYA y vbpf vdd vdd sg13_lv_pmos w=12.18u l=2.0u ng=3 m=1
XMPYB y vbpf vdd vdd sg13_lv_pmos w=12.18u l=2.0u ng=3 m=1
XRX1 x rx1 vss rppd w=0.5u l=37.38u m=1 b=0
XRX2 rx1 rx2 vss rppd w=0.5u l=37.38u m=1 b=0
XRX3 rx2 rx3 vss rppd w=0.5u l=37.38u m=1 b=0
XRX4 rx3 rx4 vss rppd w=0.5u l=37.38u m=1 b=0
XRX5 rx4 rx5 vss rppd w=0.5u l=37.38u m=1 b=0
XRX6 rx5 rx6 vss rppd w=0.5u l=37.38u m=1 b=0
XRX7 rx6 rx7 vss rppd w=0.5u l=37.38u m=1 b=0
XRX8 rx7 vss vss rppd w=0.5u l=37.38u m=1 b=0
XRF1 vbp rf1 vss rppd w=0.5u l=39.11u m=1 b=0
XRF2 rf1 rf2 vss rppd w=0.5u l=39.11u m=1 b=0
XRF3 rf2 rf3 vss rppd w=0.5u l=39.11u m=1 b=0
XRF4 rf3 vbpf vss rppd w=0.5u l=39.11u m=1 b=0
XMPCF vdd vbpf vdd vdd sg13_lv_pmos w=16.0u l=4.0u ng=4 m=1
XMPCA vc vbp vdd vdd sg13_lv_pmos w=4.06u l=2.0u ng=1 m=1
XMPCB vc vbp vdd vdd sg13_lv_pmos w=4.06u l=2.0u ng=1 m=1
XMNCB vc vc vss vss sg13_lv_nmos w=0.5u l=4.0u ng=1 m=1
XMNOA so x vss vss sg13_lv_nmos w=2.44u l=4.0u ng=2 m=1
XMNOB so x vss vss sg13_lv_nmos w=2.44u l=4.0u ng=2 m=1
XMNOC iref vc so vss sg13_lv_nmos w=16.0u l=0.5u ng=4 m=1
XMNVA sv x vss vss sg13_lv_nmos w=3.66u l=4.0u ng=3 m=1
XMNVB sv x vss vss sg13_lv_nmos w=3.66u l=4.0u ng=3 m=1
XMNVC ivco vc sv vss sg13_lv_nmos w=24.0u l=0.5u ng=6 m=1
XMNXL vss vss vss vss sg13_lv_nmos w=1.22u l=4.0u ng=1 m=1
XMNXR vss vss vss vss sg13_lv_nmos w=1.22u l=4.0u ng=1 m=1
XMNYL vss vss vss vss sg13_lv_nmos w=0.61u l=4.0u ng=1 m=1
XMNYR vss vss vss vss sg13_lv_nmos w=0.61u l=4.0u ng=1 m=1
XMPDL vdd vdd vdd vdd sg13_lv_pmos w=4.06u l=2.0u ng=1 m=1
XMPDR vdd vdd vdd vdd sg13_lv_pmos w=4.06u l=2.0u ng=1 m=1
XMPSU st t vdd vdd sg13_lv_pmos w=0.15u l=4.0u ng=1 m=1
XMNSD st x vss vss sg13_lv_nmos w=1.0u l=1.0u ng=1 m=1
XMNTI t st vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMPTI t st vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
XMNCS st vdd st vss sg13_lv_nmos w=4.0u l=4.0u ng=1 m=1
XMPCS vdd st vdd vdd sg13_lv_pmos w=4.0u l=4.0u ng=1 m=1
XMNRI rb reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPRI rb reset vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMPPS pt rb vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1
XRPT1 pt rpt1 vss rppd w=0.5u l=39.11u m=1 b=0
XRPT2 rpt1 preset vss rppd w=0.5u l=39.11u m=1 b=0
XRPB1 preset rpb1 vss rppd w=0.5u l=39.11u m=1 b=0
XRPB2 rpb1 pb vss rppd w=0.5u l=39.11u m=1 b=0
XMNPS pb reset vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1
.ends
