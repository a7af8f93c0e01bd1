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

## What is left

The cost of the clean-clone run of this version is in the README's cost section, bench by bench, from `python3 -m pigrail.cost` on its run folders. It is still above 180 CPU-minutes; the item stays open with these attempts (KLU taken; looser time-step control, bypass and Gear rejected; repeated runs removed).
