Function bench read before the common mode settled
===================================================

The function bench was cut from 40 to 23 us, with the idle current and the
output common mode read from 10 to 13 us and the tone from 13 us. On the
bias block of that time the power moved by 0.3 uW and the gain by 0.0005 dB
at tt against the 40 us deck. Once the common-mode levels came from the
bandgap, ``make`` on a clean clone printed an output common mode of 1.177 V
at tt, against the 1.20 V of vcm, and the sign-off run of 50f8b3f gave
3.96 mW where the settled figure is 3.97 mW.

Cause
  The bandgap reference settles after the two current cores, 4 to 7 us after
  a fast supply ramp (bias block note). With the bench's 5 us ramp the
  output common mode was still 30 mV low at 10 us at tt and 47 mV low at ss.
  A 40 us deck that reads the averages over four windows gave, at tt, ss and
  ff:

  ==================  ==================  ==================  ==================
  window (us)         tt current (mA)     ss current (mA)     ff current (mA)
  ==================  ==================  ==================  ==================
  10 to 13            2.1986              1.7637              2.7706
  14 to 19            2.2060              1.7775              2.7751
  20 to 25            2.2068              1.7792              2.7755
  30 to 39            2.2068              1.7794              2.7755
  ==================  ==================  ==================  ==================

  The common mode at ss was 1.1312, 1.1716, 1.1780 and 1.1786 V in the same
  windows.

Fix
  The bench reads the idle current and the common mode from 20 to 25 us,
  starts the tone at 25 us and reads the gain from 30 to 35 us, so the run
  ends at 35 us.
