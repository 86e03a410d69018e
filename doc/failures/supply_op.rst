Transients started from a full supply
=====================================

Every transient bench is meant to start with the supply ramping from 0 V. The
logs said "vsupply: dc value used for op instead of transient time=0 value".

Cause
  The fixture gave the supply and the trim pins a dc value for the operating
  points of .ac and .noise. ngspice then takes that value for the transient's
  initial point too, so a run started fully biased and the supply fell to 0 V
  and ramped back.

Fix
  The dc values are multiplied by ``dc_on``, which is 0 in the fixture and 1
  in the AC and noise decks of ``etalif/channel.py``.
