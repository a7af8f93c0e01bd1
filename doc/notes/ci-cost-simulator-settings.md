# Simulator settings and the cost of CI

The clean-clone run of .ci/run at the version before this work took 432 minutes of user CPU (review finding R23), against 180. An `rusage all` of the extracted steady deck at tt over 0.6 us gave 3396 equations, 5918 accepted and 2394 rejected timepoints, 5.7 iterations a point and 75 % of the time in device evaluation. reltol = 1e-3 halved its CPU but moved its efficiency from 60.7 to 54.5 % and its mean from 0.904 to 0.919 V, so reltol stays at 1e-4.

## Trials

Each trial ran the whole-circuit benches, or the steady deck over 1 us and 3 us, on the extracted core at tt and fast, against the same runs at the present settings (`signoff sim ... --corner tt` and `--corner fast`, run folders under /work/exp). A setting is taken only if the figures stay within 1 mV and 0.3 point.

| setting | CPU against the present | steady efficiency, tt | taken |
|---|---|---|---|
| KLU solver (`.options klu`) | about 0.73 | 60.706 %, the same timepoints and figures | yes |
| trtol = 10 | lower | -0.4 to -0.5 point | no |
| bypass = 1 | lower | -2.2 points | no |
| KLU, bypass and trtol together | lower | -3.8 points; loadstep failed | no |
| Gear integration | higher | not read | no |
| abstol = 1e-10 | no gain | not read | no |

KLU is set once for every run, in the `[spice] options` of signoff/pigrail.toml and signoff/pigrail_core.toml.

## Runs that repeated another

Five of the twelve startup runs repeated another exactly: the rows at both temperature ends ran at corners whose own temperature is that end, and slow and slow_hot differ only in temperature. The rows are split so that each condition runs once: stress_startup and rail_excursion at the four corners, _typical_ends at tt at -20 and 85 C, _fast_cold at fast and -20 C, seven runs in all. The efficiency row at 1.8 V still repeats the tt steady run, since the locked rows ask for both.

## Windows and run lengths

The startup bench cannot be shortened: its mean moves by about 1 mV when the window starts earlier. A 1 us steady window varies by 0.5 to 1 point at fast from one microsecond to the next, so the steady bench keeps 3 us. The trim readings' windows are set by their own convergence (three or more burst periods and 1 mV between the window's halves) and were not changed.

## The steady bench's start

A 3 us steady run did not hold the start transient out of its 0.6 to 3 us window. It started with FB at the lowest tap's level and the flying capacitors at the shares of a cold start's fired cycle, so the first bursts differed from the regulated ones. The reference is a 6 us run read from 3.6 to 6 us. The steady bench now starts from benches/pigrail_ic_regulated.spice: FB at 0.4967 of VOUT and the flying capacitors as a fired cycle leaves them in regulation at tt. Extracted core, efficiency in % and mean in V, 0.5 mA:

| case | old start, 0.6 to 3 us | new start, 0.6 to 3 us | 6 us run (old start), 3.6 to 6 us |
|---|---|---|---|
| tt, 1.8 V | 61.18, 0.9030 | 62.17, 0.9039 | 62.02, 0.9042 |
| fast, 1.8 V | 61.50, 0.9031 | 61.74, 0.9036 | 61.83, 0.9037 |
| fast, 1.9 V | 61.37, 0.9050 | 61.50, 0.9057 | 61.87, 0.9056 |

The 6 us run from the new start reads 61.92 % and 0.9038 V at tt from 3.6 to 6 us. The old start read 0.3 to 0.8 point and up to 1.2 mV low; the new one lies from -0.37 to +0.15 point and within 0.3 mV of the settled figures. The other benches that start near regulation (psrr, loadstep, noload, losses, restart, collapse) keep pigrail_ic.spice; they were not run against a longer reference.

Two runs of the same tt deck, one with a single thread under signoff and one with two, read 61.18 and 61.48 % over the same 0.6 to 3 us window: the burst pattern differs from one numerical path to the next, so a 3 us efficiency figure carries about 0.3 point of scatter. The runs: `signoff sim signoff/pigrail.toml steady --corner tt` and `--corner fast` in copies of the tree (run folders /work/runs/steady_tt, ic_steady_tt, ic_fast, long6_fast, and the decks long_old and long_ic run by ngspice directly), all before pigrail_comp's tail went to 3 um.

## What is left

The cost of the clean-clone run of this version is in the README's cost section, bench by bench, from `python3 -m pigrail.cost` on its run folders. It is still above 180 CPU-minutes; the item stays open with these attempts (KLU taken; looser time-step control, bypass and Gear rejected; repeated runs removed).
