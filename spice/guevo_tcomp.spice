.subckt guevo_tcomp iref nbias vss

* SHARE DEVICE
* Weakly inverted at about a twentieth of the reference's current density, so
* its gate-source voltage sits below nbias by a difference that grows with
* temperature, and the resistor turns that into a share of iref growing about
* +0.19%/K. The share's drain sits at nbias (0.56 to 0.67 V over the corners)
* and its source near 0.07 V, so it stays saturated at ss, -20 C, 1.62 V.
* Keep the 5 um fingers: a single wide finger falls in another model bin and
* reads about 0.03%/K steeper.
XMSHARE iref nbias src vss sky130_fd_pr__nfet_01v8 W=80 L=0.25 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ half of iref at 27 C; L 0.25 gave the largest coefficient of 0.18 to 1 um

* DEGENERATION
XRSHARE src vss vss sky130_fd_pr__res_high_po w=0.69 l=26 $ 12.8 kohm at typical, 65 mV at the share; res_high_po keeps tc1 and tc2 in ngspice

* WIRE LOAD (estimated)
CWIRESRC src vss 5f $ a few um of metal 1 to the resistor head
CWIREGATE nbias vss 3f $ nbias branch to the share gate

.ends guevo_tcomp
