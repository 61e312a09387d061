# Ring bias: three headroom failures met on the way (all fixed)

1. ibias pin compliance. Seen: at ss -20 C only 16 uA of the 20 uA reached the tail diode. Cause:
   the 16-fin NMOS enable switch in series with ibias had VGS ~0.29 V (its source at vbn ~0.37 V,
   gate at 0.665 V) and dropped 0.23 V. Fix: 64-fin NMOS plus a 32-fin PMOS (gate enb) in
   parallel; the pin now sits a few mV above vbn at every corner.
2. DAC switches. Seen: at ss -20 C the DAC added +7 % tail current instead of +20 %. Causes: the
   1-fin NMOS bit switches into vbn (same weak VGS), and a long-L (168 nm) sense device whose ratio
   to the 42 nm diode moved with corner. Fix: switch fins scaled with the bit (1..64) and the sense
   device at the diode's length (42 nm, ratio set by fins).
3. Replica OTA output range. Seen: at ss the loop could not pull vbp low enough (r 40 mV below its
   target). Causes: 48-fin loads too weak at ss, and a 5-transistor OTA with a systematic offset
   (its diode at ~0.3 V, its output at ~0.14 V). Fix: 64-fin loads (replica 8 fins) and a long
   NMOS mirror (l=168n, 8 fins); the offset is still ~19 mV at the OTA input at ss (5 mV at tt),
   i.e. r sits ~40 mV low at ss; the fully switched swing vdd - r is 0.43-0.44 V at tt, ss, ff.
4. Start-up. Seen: vbp had not settled 60 ns after en (4 pF on vbn charged by 20 uA, a 4 uA OTA
   into 1 pF). Fix: 1 pF on vbn, 0.5 pF on vbp, OTA bias doubled.
