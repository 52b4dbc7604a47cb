# Replica full-scale error

The replica stack sets 63.49 uA a unit only if its units see the same VDS as the path's units. With the mux and switch gates at vdd, the replica units sit at about vbn (0.35 to 0.44 V), while a path's units sit at vdd less the mux VGS and the switch drop (0.33 to 0.63 V). The unit's output resistance is low at these VDS (Early voltage about 2 to 3 V), so the full-scale current comes out high.

| corner | full scale (mA) | error |
|---|---|---|
| typ | 4.315 | +7.9 % |
| slow_cold | 4.100 | +2.5 % |
| slow_hot | 4.139 | +3.5 % |
| fast_cold | 4.582 | +14.6 % |

A longer source device does not help, because vbn drops as L grows and the VDS gap widens by as much as the Early voltage gains (checked from L = 1 um to 2.5 um). The error is common to every path, since all share vbn and vdd, so it moves the output swing and the supply current (17.3 mA in four paths at typ, against 16 mA budgeted) and no interleaving figure. Matching the VDS would need a replica with a level-shifted cascode, which the plan rules out. You can trim it at the bench by lowering iref, for example to about 118 uA at typ.

The replica's two units are now 17.5 um wide against 16 um in the path, which brings the DC full
scale to 3.89 mA at typ, 3.65 mA at slow_cold and 4.12 mA at fast_cold (block deck
path_headroom), and 4.02 to 4.15 mA in the whole-circuit func run at typ, where the rate adds a
few percent (see settle-pumped-node.md).
