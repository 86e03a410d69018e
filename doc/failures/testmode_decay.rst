Test-mode oscillation decayed in the channel
============================================

The first channel run of the ``testmode`` bench at tt counted 0. The kick put
about 11 mV on node 5, which then decayed with a time constant near 10 us, so
the loop never oscillated.

Cause
  The -G pair had a 2.5 uA tail, sized in ETALIF architecture (Budgets) against a ladder that loses
  only 0.023 wc in test mode. On transistors the transconductors' own output
  conductance at node 5 and X4 adds loss, and 17 uS of -G was just below it.
  The block deck ``testosc_osc.sp`` had used an ideal resonator with Q = 25, so
  it could not show this.

Fix
  The -G tail is 6 uA (``ng_tail_w`` in ``xschem/gen/testosc.py``). A sweep in
  the channel at tt gave 0.19 V of settled amplitude with 5 uA and 0.32 V with
  7.5 uA; 6 uA gives 0.25 V, the budgeted figure, and a start-up of 4.8 us
  (``signoff sim signoff/etalif.toml testmode --corner tt``).
