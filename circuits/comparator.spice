* Double-tail comparator

.subckt comparator INP INN CLK EN OUTP OUTN VDD VSS

* Clock gate
* CKB is low while CLK, EN and RDY are all high. It drives the first stage directly, so EN low
* holds the whole comparator in reset with no static current. 0.3u devices switch the
* tail, reset and CK gates (about 5 fF) in well under a nanosecond.
XMGN1 CKB CLK GX VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGN2 GX EN GY VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGN3 GY RDY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP1 CKB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP2 CKB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMGP3 CKB RDY VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* CK inverter: 0.3u/0.6u turns the 0.15u/4u latch tail on and off in under a nanosecond
XMCN CK CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCP CK CKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Decision flag
* RDY falls once the latch has regenerated and the output latch holds the decision, which
* returns the first stage to reset for the rest of the high half. The input pair's channel
* then no longer sits under a plate held at a rail, where its gate current was most of the
* hold droop. The detectors switch only when a latch node is below about 0.45 V, which the
* common-mode sag of a balanced latch never reaches, so the flag can't stop an evaluation
* before it has decided and leave the old decision standing.
XMRDN RSTD LP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRDP RSTD LP VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSDN SETD LN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMSDP SETD LN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDR1 RDY RSTD DR1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDR2 DR1 OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDS1 RDY SETD DS1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDS2 DS1 OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* RDY is dynamic: precharged while CLK is low and left low after a decision. A keeper
* latch here made a bistable loop that the solver flipped on large time steps. The
* precharge device is 0.5 um long: its off-leakage lifts RDY by about 30 mV within a high
* half at the fast corner, and its channel charge lifts RDY at most 0.06 V above VDD as
* CLK rises, against 0.15 V at 1 um.
XMRP RDY CLK VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* First stage
* Weak tail: the pair runs near weak inversion (high gm/I) and DIP, DIN rise over about 15 ns
XMT1 TAIL CKB VDD VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Input pair: 9.9 um2 for 1.1 mV offset sigma (the rest of the comparator adds 0.7 mV),
* well inside the 2 % of the array allowed as input load
XM1 DIP INP TAIL VDD sg13_lv_pmos w=3.8u l=2.6u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u
XM2 DIN INN TAIL VDD sg13_lv_pmos w=3.8u l=2.6u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u
* Minimum reset switches keep the DIP, DIN capacitance low. CKR releases them after the
* tail has lifted TAIL (see the reset delay below).
XMR1 DIP CKR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMR2 DIN CKR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Second stage
* Tail of about 1 uA, so the latch fires only once DIP, DIN near VDD minus a threshold
* The short device under it cuts the tail's off-leakage in reset from 2.0 to about 0.1 nA
* at the fast corner, where the kit's long lv NMOS leaks more than a short one. TL and TF
* carry MIM capacitors (below) against the long device's channel charge.
XMT2 TL CK TF VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMT3 TF CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Latch pair at 1 um2: its offset divided by the first-stage gain is about 0.5 mV
XML1 LP LN TL VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2 LN LP TL VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Small cross-coupled loads: they only restore the high side after regeneration, and the
* first-stage gain divides their mismatch
XML3 LP LN VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XML4 LN LP VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Wide, short reset devices hold LP, LN against the tail until DIP, DIN have risen (W/L 8)
XMS1 LP DIP VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 LN DIN VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Latch buffers
* Equal loads on LP and LN whatever state the output latch holds. Minimum inverters
* add about 1 fF to each latch node and still drive the NOR latch in a nanosecond.
XMBN1 RST LP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBP1 RST LP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBN2 SET LN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBP2 SET LN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Output latch
* NOR pair holds the decision while LP and LN are both high in reset. 0.3u/0.6u drive
* the sequencer's input and 3 fF of routing in under 1 ns, with the series PMOS doubled.
* XP and XN carry MIM capacitors (below).
XMNP1 OUTP RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNP2 OUTP OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPP1 XP RST VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPP2 OUTP OUTN XP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNN1 OUTN SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNN2 OUTN OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPN1 XN SET VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPN2 OUTN OUTP XN VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Reset delay
* An always-on transmission gate and CKR's capacitor delay the reset switches by 1.2 to
* 1.9 ns after CKB. The input pair's channel then forms from the tail while DIP and DIN are
* still held, instead of pulling them below VSS. With an input at -0.2 V the undelayed
* release took DIP to -0.26 V and put 1.58 V across XMS1 at the fast corner. These
* devices come after every other MOS, so that the others keep their mismatch draws.
XMKN CKB VDD CKR VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP CKB VSS CKR VDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCKR CKR VSS cap_cmim w=1.8u l=1.8u

* Stack node capacitors
* A floating stack node takes a share of a switching device's channel charge. Without
* these, CK lifted TL to 2.36 V and pulled TF to -0.46 V at the fast corner, and the OUTN
* and OUTP edges pushed DR1 and DS1 below VSS and XP and XN above VDD. The clock gate's
* stack floats once RDY has fallen, and the falling clock pulled GX to -0.2 V at 1.32 V
* and 0 C, 1.52 V across XMGN1. GX and GY are one node while EN is high, and each is
* charged to VDD less a threshold once RDY falls, so GX alone carries a capacitor.
XCTL TL VSS cap_cmim w=2.6u l=2.6u
XCTF TF VSS cap_cmim w=4u l=4u
XCDR DR1 VSS cap_cmim w=1.8u l=1.8u
XCDS DS1 VSS cap_cmim w=1.8u l=1.8u
XCXP XP VSS cap_cmim w=1.8u l=1.8u
XCXN XN VSS cap_cmim w=1.8u l=1.8u
XCGX GX VSS cap_cmim w=1.8u l=1.8u

* Estimated wiring of the internal nodes
CWDIP DIP VSS 1f
CWDIN DIN VSS 1f
CWLP LP VSS 1f
CWLN LN VSS 1f

.ends comparator
