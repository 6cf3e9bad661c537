* BOTAQ bootstrapped sampling switch

.subckt bootstrap VIN VOUT SMP VDD VSS

* Clock buffer
* 0.5u/1u: SMPB turns the 2u bottom-plate reset device and the delay stage (about 5 fF)
* in under a nanosecond, so the bottom plate is released before anything else moves
XMI1N SMPB SMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P SMPB SMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Delay the fall of EN by a few ns
* SMPB releases the bottom plate first, so the whole boosted domain moves down
* with it and no device sees VIN + VDD when the gate is discharged.
* 0.15u/2u into 54 fF gives 3 ns (fast) to 7 ns (slow)
XMDAN SLOW SMPB VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDAP SLOW SMPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCD SLOW VSS cap_cmim w=6u l=6u
* Restores SLOW's slow edge to a sharp one for the EN driver
XMDBN SLOWB SLOW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDBP SLOWB SLOW VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* sized to pull the gate node down through MGD within 1 ns
XMI2N EN SLOWB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.18u: EN is low in reset and hold, where a 2u/0.13u pull-up leaks 4.5 nA at the fast
* corner and this one 1.5 nA, with the same drive at the slow corner
XMI2P EN SLOWB VDD VDD sg13_lv_pmos w=2.6u l=0.18u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u

* Delay the middle-node pull-up on both edges
* MIDB must rise after the gate is up and fall after it is down, or the pull-up
* injects charge into the held plate. The MIM load keeps EN's edge from
* coupling SMPL beyond the rails.
* The short device under the long NMOS takes the whole supply in reset and hold, where SMPL
* is high, and leaks 0.3 nA there at the fast corner against 3.7 nA for the long device
* alone. The long lv PMOS leaks less than a short one.
XMI3N SMPL EN SMPLF VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI3F SMPLF EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Hold SMPLF at VDD while EN is low. Left floating, it was coupled below VSS by the edges
* of EN and SLOWB, and XMI3N saw 1.49 V drain to source at ss, 1.32 V, 0 C.
* Minimum length, because a 1u device turned on too late to stop EN's fall pulling SMPLF
* below VSS.
XMI3H SMPLF EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI3P SMPL EN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* About 40 fF: with the 0.15u/1u inverter it sets the middle node's delay of a few ns
XCL SMPL VSS cap_cmim w=5u l=5u
* Restores SMPL's slow edge; MIDB only drives the 0.15u pull-up
XMI4N MIDB SMPL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI4P MIDB SMPL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Boost capacitor and its charge path
* 600 fF, about eleven times the gate node's load (1.9 um2 of gate area, junctions and the
* drawn wiring, about 55 fF on the extracted layout)
* 2u: discharges BB and its 380 fF MIM load in 1 to 2 ns, before EN falls
XMC1 BB SMPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.15u/1u: recharges CB in well under a hold phase, with low off-leakage from BT
XMC2 BT GATE VDD BT sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCB BT BB cap_cmim w=20u l=20u

* Gate boost
* 0.5u: charges the two switch gates and their wiring (about 36 fF) from BT within a few
* ns, well ahead of the bottom-plate follower, which sets the pace of the boost
XMPG GATE YB BT BT sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5u long: low off-leakage from BT while the gate is boosted
XMPY YB GATE BT BT sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.5u starts the boost by pulling YB to BB when EN rises; the 0.15u device, gated by
* the boosted gate itself, only holds YB there
XMNY1 YB EN BB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNY2 YB GATE BB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 14 fF keeps edge coupling through XMPG from pushing YB beyond the rails
XCY YB VSS cap_cmim w=3u l=3u

* Bottom-plate follower
* BB, and with it the gate, must rise slower than VOUT after a large step, so the
* switch closes as a source follower and its gate-drain voltage stays below VDD.
* 0.15u/10u gives about 2 uA into the 380 fF MIM load, a few mV/ns, against
* about 20 mV/ns for the plate through the switch.
XMS1 VIN GATE BB VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCBB BB VSS cap_cmim w=16u l=16u

* Gate discharge, gate at VDD so that its drain never sees the boosted gate
XMGD GATE VDD EN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* T switch
* Minimum length: the kit's lv NMOS leaks least at 0.13u (about 1 nA/um at the
* fast corner, Vgs = 0). The middle node is pulled to VDD in hold, which turns
* the plate-side device off with Vgs = -VOUT. 2 x 0.3u settles 3.3 pF within
* 1 us at the slow corner and adds about 0.3 fF to VOUT.
XMSWA VIN GATE MID VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSWB MID GATE VOUT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Minimum size: it only holds MID against sub-nA leakage, and its small junction adds little
XMPM MID MIDB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 14 fF: the channel charge of both switch devices (about 0.5 fC) then moves MID by
* some tens of mV at turn-off, which keeps it inside the rails
XCM MID VSS cap_cmim w=3u l=3u

.ends bootstrap
