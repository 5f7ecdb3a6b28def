.include fwdcg.spice

.subckt frontend in out outr vdd vss nb gb

* SIGNAL AND REPLICA
xsig in out vdd vss nb gb fwdcg
xrep replica_in replica_out vdd vss nb gb fwdcg
xcdummy replica_in vss cap_cmim w=12.9u l=12.9u  ; 250 fF, stands in for the photodiode

* REPLICA LOW-PASS
* Only the replica's DC level is wanted, so its noise is cut above 30 MHz.
xrlow replica_out outr vss rppd w=0.5u l=4.6u b=0  ; 2.5 kohm
xclow outr vss cap_cmim w=36.5u l=36.5u  ; 2 pF, corner near 32 MHz

* WIRE LOADS
xwire_rin replica_in vss cparasitic c=10f
xwire_rout replica_out vss cparasitic c=10f
.ends frontend
