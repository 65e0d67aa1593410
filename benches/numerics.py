"""Transient numerics of the clocked benches, at the CI settings or at the reference of make convergence."""

import os

STEP = "2u"

# ci settings; make convergence holds the figures they give to those of the reference. The
# comparison rests on subthreshold diode voltages, where 1 % of current is about 0.35 mV on 0.3 V,
# so ngspice's default reltol of 1e-3 decides it by its own error. At trtol 7 a latched decision
# flipped while the strobe was high at fast_hot.
CI_RELTOL = 1e-4
CI_MAX_STEP = "2u"
CI_TRTOL = 1

# reference
REFERENCE_RELTOL = 1e-4
REFERENCE_MAX_STEP = "0.2u"
REFERENCE_TRTOL = 1


def reference():
    """True where make convergence asks for the reference numerics; any other value is an error."""
    chosen = os.environ.get("ABC_NUMERICS", "ci")
    if chosen not in ("ci", "reference"):
        raise SystemExit(f"ABC_NUMERICS must be ci or reference, not {chosen}")
    return chosen == "reference"


def options():
    """Option lines of a clocked transient deck."""
    reltol = REFERENCE_RELTOL if reference() else CI_RELTOL
    return [".option klu", f".option reltol={reltol:g}"]


def tran(stop, uic=False):
    """Control lines that set trtol and run the transient to stop (s)."""
    trtol = REFERENCE_TRTOL if reference() else CI_TRTOL
    max_step = REFERENCE_MAX_STEP if reference() else CI_MAX_STEP
    # an A device lowers trtol to 1 for the whole circuit unless xtrtol says otherwise
    return [f"set xtrtol={trtol}", f"tran {STEP} {stop:.9g} 0 {max_step}" + (" uic" if uic else "")]
