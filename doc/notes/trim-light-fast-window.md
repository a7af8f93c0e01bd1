# Light-load trim reading ran out of time at the fast corner

In the clean-clone sign-off run of commit 61094ba, fast mismatch sample 2 found only one burst in the 4.5 us that the 0.05 mA reading allowed, so the trim bench stopped and its three rows gave no value. SA4 and SA5 at twice their balanced width lowered the stage's output impedance, so each pulse at 1.9 V carries more charge and the bursts at 0.05 mA come about 1 to 2 us apart (sample 1 needed 3.9 us for two of them). The light-load reading may now extend to 7 us; it still stops at the first two whole burst periods after 1.5 us.
