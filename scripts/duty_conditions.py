# RETENTION CONDITIONS
# The wake scenario and the logic bench's skew cases must end with every code away from its reset
# value, or a code lost in idle would pass unseen. At tt and 0.70 V the ZQ search returns the reset
# code 6/6 at any comparator offset within +-45 mV, so these runs take the bottom of the supply
# range with the 3-sigma offset, where tt settles on 7/7. Both are inside the specification.
RETENTION_SUPPLY_V = 0.665
RETENTION_OFFSET_MV = 45.0

# Skews of phi1, phi2 and phi3 against phi0 in the wake scenario, all three inside the 15 ps that
# the loop must correct and of different sizes, so that no two codes end equal
WAKE_SKEWS_PS = {1: 10.0, 2: -15.0, 3: 5.0}


def wake_plusargs():
    found = {"vdd": f"{RETENTION_SUPPLY_V:.4f}", "offset_mv": f"{RETENTION_OFFSET_MV:g}"}
    found |= {f"skew{phase}_ps": f"{skew:g}" for phase, skew in WAKE_SKEWS_PS.items()}
    return found


def skew_case_plusargs(phase, skew_ps):
    return {"vdd": f"{RETENTION_SUPPLY_V:.4f}", "offset_mv": f"{RETENTION_OFFSET_MV:g}",
            f"skew{phase}_ps": f"{skew_ps:g}"}
