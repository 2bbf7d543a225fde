# Design notes: failures met on the way, with cause and fix

Each entry names the block, what failed, why, and what changed. Figures are from schematic
simulations (ngspice 45, SKY130 kit models) at the corner named.

## threshold: false operating point of kilovolts
At ss 0 C, 0.55 V, code 24, the divider's operating point gave VTHR = 3042 V. Cause: the kit's
res_xhigh_po model turns negative above about 250 V across one strip (its voltage-coefficient
term), and plain Newton iteration can settle on that solution; a standalone operating point at the
same condition was fine, so it depends on where Newton starts. Fix: every deck that holds the
divider sets `.options noopiter` (gmin stepping first), and the threshold bench and the trim's DC
run fail unless VTHR lies between 0 and VREF at every code.

## threshold bench: every code read the code-0 value
Each `op` in an ngspice control loop makes a new plot, and the loop's vectors were lost with it, so
every code printed the first result. Fix: the tables live in the `const` plot and each result is
copied out of its own plot.

## trim search: a reachable target reported as out of range
With a synthetic raw gain error of -24 % and a dead-time gain law, the search raised "cannot
bracket" although code 0 was 0.43 % from the target. Cause: at an end of the code range there is
no neighbour beyond to prove it the best. Fix: an end code counts as the trim when the target lies
within half a step (its step to the measured neighbour) of it; otherwise the search raises, with
the best code found attached.
