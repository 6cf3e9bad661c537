* Bootstrapped sampling switch

.subckt bootstrap VIN VOUT SMP VDD VSS

* clock buffers
XMI1N SMPB SMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P SMPB SMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N EN SMPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2P EN SMPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* late hold signals, slow on the rising edge of SMPL
XMI3N SMPL EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI3P SMPL EN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI4N MIDB SMPL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI4P MIDB SMPL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* boost capacitor charge
XMC1 BB SMPL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2 BT GATE VDD BT sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCB BT BB cap_cmim w=16u l=16u

* gate boost
XMPG GATE YB BT BT sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPY YB GATE BT BT sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNY1 YB EN BB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNY2 YB GATE BB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bottom plate follows VIN slower than VOUT does
XMS1A VIN GATE BS VSS sg13_lv_nmos w=0.15u l=7u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS1B BS GATE BB VSS sg13_lv_nmos w=0.15u l=7u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCBB BB VSS cap_cmim w=12u l=12u

* gate discharge
XMGD GATE VDD EN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* T switch, middle node at VDD in hold
XMSWA VIN GATE MID VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSWB MID GATE VOUT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPM MID MIDB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads (estimates)
CWBB BB VSS 20f
CWBT BT VSS 5f
CWG GATE VSS 3f
CWOUT VOUT VSS 3f
CWSMP SMP VSS 5f

.ends bootstrap
