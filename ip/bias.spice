* Pump and oscillator bias

.subckt bias en hold vsel0 vsel1 iref vbp vbn vset vdd vss

* Enable inverter
xmeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xmeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter

* Ladder
* Eighteen equal segments give taps at 4/18 (vref), 8/18 (vlo), 9/18 (vmid) and 10/18 (vhi) of VDD.
xmladtop ltop enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; about 100 Ohm, matches mladbot so vmid stays centred
xrlad1 lad1 lbot vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; 1.2 kOhm segments, 22 kOhm in all, so each tap drives about 6 kOhm
xrlad2 lad2 lad1 vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad3 lad3 lad2 vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad4 vref lad3 vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad5 lad5 vref vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad6 lad6 lad5 vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad7 lad7 lad6 vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad8 vlo lad7 vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad9 vmid vlo vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad10 vhi vmid vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad11 lad11 vhi vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad12 lad12 lad11 vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad13 lad13 lad12 vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad14 lad14 lad13 vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad15 lad15 lad14 vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad16 lad16 lad15 vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad17 lad17 lad16 vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xrlad18 ltop lad17 vss sky130_fd_pr__res_high_po_0p69 l=1.5 ; one equal segment
xmladbot lbot en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; about 100 Ohm, under 0.5 % of the ladder

* Reference amplifier tail
xrtail tbias tbiasr vss sky130_fd_pr__res_high_po_0p35 l=100 ; about 100 kOhm for 10 uA
xmtailen tbiasr en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch in series with the tail resistor
xmtaild tbias tbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; diode, 10 uA
xmtailoff tbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the tail gate at vdd when off
xmtail tail tbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the diode, 5 uA tail

* Reference amplifier
xmin1 a1 vref tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; pmos pair for the 0.4 V input
xmin2 a2 sense tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; matches min1
xmload1 a1 a1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load, 2/1 at four times the area for a quarter of the flicker noise
xmload2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches mload1
xmgoff a2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; turns the follower off when disabled
xcg a2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.46 pF dominant pole

* Reference current
* The current is vref over a res_high_po resistor of the filter's own width, so the pump current times the
* filter resistor follows VDD alone and not the resistor corner.
xmfollow pref a2 sense vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; follower, drain current is the reference
xrref sense vss vss sky130_fd_pr__res_high_po_0p35 l=39 ; about 40 kOhm for 10 uA at 0.4 V
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; reference diode, 10 uA
xmprefoff pref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the mirror gates at vdd when off

* Reference outputs
xmirefout iref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; 1:1, sources 10 uA into the pump
xmvbnfeed vbn pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 ; 5:1, 50 uA into the vbn diode

* Oscillator and buffer bias diodes
xmvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; vbn contract device
xmvbnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls vbn to vss when off
* Oscillator tail bias
* The tail's own branch from the reference, apart from vbn. Flicker noise relative to the current goes as
* (gm/I)^2 / (W L), and the 5/0.5 and 10/0.5 nfets that fed vbp from vbn gave over 80 % of the tail's noise at
* 10 kHz, so the nfets here are long, large and well in strong inversion.
xmvbpsrc vbpn pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 ; 5:1 with the 1 um reference diode, 50 uA
xmvbpn vbpn vbpn vss vss sky130_fd_pr__nfet_01v8 w=24 l=6 nf=4 ad=3.48 as=5.22 pd=26.32 ps=39.48 ; 144 um2 at about 0.3 V overdrive, sixty times the area of mvbn
xmvbpnoff vbpn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls the branch gate to vss when off
xmvbpfeed vbp vbpf vss vss sky130_fd_pr__nfet_01v8 w=96 l=6 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 ; four times mvbpn, sinks 200 uA from the vbp diode
xmvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80.8 l=0.5 nf=16 ad=11.716 as=13.181 pd=85.44 ps=96.12 ; vbp contract device at 200 uA, twice the old 40/0.5 diode, 1 % wider to hold the old tail current
xmvbpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls vbp to vdd when off

* Tail gate filter
* The filter sits at the gate of the long feed nfet (vbpf), not on vbp, so vbp stays a 200 uA diode. The
* oscillator's start-up step reaches vbpf only through the feed's gate-drain overlap (about 30 fF against 7.7 pF),
* and a supply tone moves vbp with VDD while the feed current, and so the tail's Vsg, stays put. Above the corner
* the reference's flicker noise and its share of VDD no longer reach the tail. The corner sits near 5 kHz, far
* below the loop bandwidth, so the loop takes out what the filter passes. The resistor's own noise falls as
* 1/(C sqrt(R)) above the corner, so the resistor is the larger part.
xrvbpf1 vbpn vbpr1 vss sky130_fd_pr__res_high_po_0p35 l=1000 ; four 1 MOhm segments, 4 MOhm in all
xrvbpf2 vbpr1 vbpr2 vss sky130_fd_pr__res_high_po_0p35 l=1000 ; one equal segment
xrvbpf3 vbpr2 vbpr3 vss sky130_fd_pr__res_high_po_0p35 l=1000 ; one equal segment
xrvbpf4 vbpr3 vbpf vss sky130_fd_pr__res_high_po_0p35 l=1000 ; one equal segment
xcvbpf vss vbpf vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6 ad=8.7 as=10.15 pd=62.9 ps=73.05 ; 4.7 pF of gate, inverted at about 0.8 V, 7.7 pF with the feed's gate

* Filter bypass while hold is high
* While the logic holds vtune (start, band search, trim) the switch joins vbpf to the diode, so the filter capacitor
* charges from the diode's 50 uA and settles with the diode's 1/gm before the first count window. It opens when
* the loop closes. A transmission gate, because vbpf sits near 0.8 V where either half alone is weak at ss. The
* two halves' channel charges are of opposite sign and partly cancel as hold falls.
xmholdinvn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xmholdinvp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
xmvbpfn vbpn hold vbpf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 1 kOhm at tt, 10 ns against the filter capacitor
xmvbpfp vbpn holdb vbpf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches the nfet's resistance near 0.8 V

* Level select
xms0invn vsel0b vsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xms0invp vsel0b vsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
xms1invn vsel1b vsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xms1invp vsel1b vsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
* selmid = not vsel0 and not vsel1
xmmidnor1 midnorm vsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nor series pair
xmmidnor2 selmid vsel1 midnorm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nor series pair
xmmidnor3 selmid vsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor pull-down
xmmidnor4 selmid vsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor pull-down
xmmidinvn selmidb selmid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xmmidinvp selmidb selmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
* sello = vsel0 and not vsel1
xmlonor1 lonorm vsel0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nor series pair
xmlonor2 sello vsel1 lonorm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nor series pair
xmlonor3 sello vsel0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor pull-down
xmlonor4 sello vsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor pull-down
xmloinvn sellob sello vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xmloinvp sellob sello vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
* vsel1 alone selects vhi, and code 11 falls to vhi too
xmmidtgn vset selmid vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1 kOhm with the pmos, small beside the ladder
xmmidtgp vset selmidb vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; about 1 kOhm with the nmos
xmlotgn vset sello vlo vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1 kOhm with the pmos, small beside the ladder
xmlotgp vset sellob vlo vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; about 1 kOhm with the nmos
xmhitgn vset vsel1 vhi vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1 kOhm with the pmos, small beside the ladder
xmhitgp vset vsel1b vhi vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; about 1 kOhm with the nmos

* vset decoupling
* The hold switch rectifies the tank's ripple at twice the oscillator frequency, and behind the tap's 6 kOhm vset
* would follow it, so vset carries its own capacitor to face the switch with an AC ground.
xcset1 vset vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF, half of the 2 pF
xcset2 vset vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; matches xcset1

.ends bias
