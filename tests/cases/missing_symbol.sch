v {xschem version=3.4.7 file_version=1.2
* test input: an instance of a symbol that no library holds
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=y}
C {nocell/nocell.sym} 0 0 0 0 {name=X1}
