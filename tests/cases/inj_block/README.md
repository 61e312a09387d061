Test inputs of tests/test_inj_block.py (written for the tests, not product netlists): port lines
and instance lines only, no devices.
- new7/ip: the interfaces of the injection redesign: pulse_gen with a 7-bit trim tr6..tr0, vbn and
  the band bits; ring_osc with vbn before vdd; ilcm_analog with the early/late detector on stage 3
  (inputs crossed: inp on n3), the crossing-sense detector on stage 1, dummies on stages 0 and 2.
- old5/ip: the interfaces before it: the 5-bit trim tr4..tr0, no vbn, the early/late detector on
  stage 0 and the crossing-sense one on stage 2, dummies on stages 1 and 3.
- badtrim/ip: as new7 but pulse_gen's trim ports out of order (tr0 before tr1), which must fail.
