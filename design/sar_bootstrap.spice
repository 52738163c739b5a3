.subckt sar_bootstrap vin vout smp vdd vss

* hold phase
XMholdp hold smp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the gate discharge and the plate reset through the drawn hold wiring
XMholdn hold smp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced edges with the pmos

* sampling switch
* The width is set by off-state leakage at ff and 125 C, not by on-resistance. At 1 um the switch
* leaks about 1.9 nA into a held top plate with 0.72 V across it, and Ron is about 800 ohm.
* A longer channel leaks more in this kit, about 2.8 times as much at 0.2 um as at 0.13 um.
XMswitch vout gate vin bottom sg13_lv_nmos w=1u l=0.13u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ contacts 0.45 um from the gate keep the drawn vin to vout coupling small

* bootstrap capacitor
* The n devices that touch the boosted gate sit in one isolated p-well, and that well is the bottom plate.
* The body therefore follows the input during track, so Ron stays flat, and it is at vss in hold.
* Minput is weak on purpose. The bottom plate, and the gate with it, rises more slowly than the top plate
* settles after a full-scale step, so the gate never gets more than vdd above vout.
XCboost top bottom cap_cmim w=14u l=14u $ 296 fF, 11 to 14 times the load on the gate node as drawn
XMinput bottom gate vin bottom sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ bottom plate within 4 mV of vin 12 ns into tracking at ss and 125 C
Xisolation bottom vdd vss isolbox l=10u w=6u $ deep n-well around the four devices on the bottom plate and their tie, long enough for nBuLay to enclose them by 1.24 um
XMreset bottom hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ plate falls with the gate at hold start
XMkeep bottom hold_late vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ sinks the charge sharing current as the gate rises
XMcharge top gate vdd top sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ recharges the capacitor within the 81 ns hold

* gate connection, the loop of section 4.2.1 of 'Design of a Successive-Approximation
* Analog-to-Digital Converter with a Monotonic Capacitive Switching Scheme'
XMconnect gate control top top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate up in about 150 ps
XMstart control smp bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overrides Mlock at track start
XMfollow control gate bottom bottom sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ holds control at the input during track
XMlock control gate top top sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, keeps Mconnect off in hold
XMraise control smp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starts turning Mconnect off at hold start

* gate discharge
XMcascode gate vdd middle bottom sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice Moff so the middle node falls with the gate
XMoff middle hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate down in about 100 ps

* delayed release of the bottom plate
* Mkeep lets go of the bottom plate about 200 ps after hold falls, once the gate has taken its charge
* from the capacitor. Released together with Mreset, the plate was pulled 0.17 V below vss.
XMdelay1p delay1 hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load on hold
XMdelay1n delay1 hold vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdelay2p delay2 delay1 vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channels set the delay
XMdelay2n delay2 delay1 vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdelay3p delay3 delay2 vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdelay3n delay3 delay2 vss vss sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdelay4p hold_late delay3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ drives the large Mkeep gate
XMdelay4n hold_late delay3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

.ends sar_bootstrap
