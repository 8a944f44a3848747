* Shared solver options
*
* Include it with .include transient.inc before the bench's own control
* section. ngspice runs the control sections in the order of the deck, so
* the optran setting below holds for every analysis of the bench.
*
*   Setting                  Effect
*   .option itl1=500         up to 500 Newton iterations of an operating point before gmin stepping, against 100 by default
*   optran 1 1 1 0 10u 0     keeps plain iteration, gmin stepping and source stepping, and turns off the transient fallback of op
*
* The transient fallback of op is on by default in ngspice 45. Its short run
* can end far from the DC solution and still report success, so a bench
* that did not converge would print figures of a wrong state.

* Newton iterations of op before gmin stepping
.option itl1=500

* Transient fallback of op off
.control
optran 1 1 1 0 10u 0
.endc
