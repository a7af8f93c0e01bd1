# The layout changed from one run to the next

Two clean-clone runs of `.ci/run` on the same core netlist (commits 3a5c235 and 7301044, which differ in documents only) drew different layouts: the same shapes on every layer in number, but the metal1 to metal3 straps and vias in other places, and the extracted capacitances 1 to 4 % apart (VIN to VSS 2.75 against 2.84 pF). The figures moved with them: efficiency at fast 61.90 against 62.08 %, trimmed_heavy at slow sample 3 -14.61 against -14.98 mV, restart_stress 1.927 against 1.937 V.

Cause: layout/pigrail_core.py ordered the decap straps by `sorted({gates}, key=lambda g: g not in ("vout",))`. Every gate net but VOUT tied on that key, so they kept the order in which Python's set yields them, which follows the string hashing that Python seeds anew in every process.

Fix: the key breaks ties by the net's name. tests/test_layout.py draws the core twice with PYTHONHASHSEED 1 and 2 and compares every shape and instance; it failed before the fix and passes after it. The figures in the README come from the clean-clone run that followed the fix.
