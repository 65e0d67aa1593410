"""Transient numerics of the clocked benches, at the CI settings or at the reference of make convergence."""

import os

STEP = "2u"

# ci settings; make convergence holds the figures they give to those of the reference. The
# comparison rests on subthreshold currents, which move by about 1.5 % for the 0.5 mV that
# ngspice's default reltol of 1e-3 leaves on a gate near 0.5 V, so that tolerance decides it by its
# own error. At trtol 7, and at 3, the step control sometimes takes the StrongARM's whole
# integration in one step of 4 ns and a strobe reads the wrong way several percent from its
# threshold; a maximum step of 5 us moved decisions too (design notes).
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


def trtol():
    """The truncation error factor of the chosen numerics."""
    return REFERENCE_TRTOL if reference() else CI_TRTOL


def tran(stop, uic=False):
    """Control lines that set trtol and run the transient to stop (s)."""
    max_step = REFERENCE_MAX_STEP if reference() else CI_MAX_STEP
    # an A device lowers trtol to 1 for the whole circuit unless xtrtol says otherwise
    return [f"set xtrtol={trtol()}", f"tran {STEP} {stop:.9g} 0 {max_step}" + (" uic" if uic else "")]
