"""BTI threshold shift of the bitcell's devices over the product's lifetime.

Long-term reaction-diffusion form (Reliability- and Process-Variation Aware Design of Integrated
Circuits, Sec. II.B) in the shape of BTI and Leakage Aware Dynamic Voltage Scaling for Reliable
Low Power Cache Memories, Sec. II, equation (1), and Sec. III.A, equation (3):

    dVth = chi * A * K(V, T) * t_eq ** n,    n = 1/6
    K(V, T) = sqrt(V - Vth) * exp(-Ea / (k T))

chi is 1 for NBTI and 0.5 for PBTI. Phases at different stress add by equivalent time at the
reference stress, t_eq = sum t_i * (K(V_i, T_i) / K_ref) ** (1 / n).
"""
import math
import numbers

YEAR = 365.25 * 24 * 3600.0
EXPONENT = 1.0 / 6.0
BOLTZMANN = 8.617333e-5

# calibration: ten years of DC NBTI at 1.32 V and 85 C give 40 mV
REFERENCE_SHIFT = 0.040
REFERENCE_TIME = 10 * YEAR
REFERENCE_VOLTAGE = 1.32
REFERENCE_TEMPERATURE = 85.0
REFERENCE_CORNER = "tt"

CHI = {"nbti": 1.0, "pbti": 0.5}

# The references give the Arrhenius form but no value for this process, so 0.1 eV is assumed.
# The guard band holds the whole lifetime at 85 C, the calibration temperature, so it does not
# depend on this value.
ACTIVATION = 0.10

# Threshold magnitudes at 10 x 0.13 um from the SG13G2 process specification, Sec. 2: a slow
# device takes the largest, a fast one the smallest. Body effect is left out, which overstates
# the stress of a drowsy pull-up whose n-well sits at VDD.
THRESHOLD = {"slow": {"nbti": 0.53, "pbti": 0.55},
             "typical": {"nbti": 0.47, "pbti": 0.50},
             "fast": {"nbti": 0.41, "pbti": 0.43}}
PROCESS = {"tt": ("typical", "typical"), "ss": ("slow", "slow"), "ff": ("fast", "fast"),
           "sf": ("fast", "slow"), "fs": ("slow", "fast")}

# The macro is awake while a frame is read out and drowsy between frames. Half of the lifetime
# awake is taken as the upper bound for a readout that fills at most half of the frame period.
# Even a macro that never sleeps ages only 2 ** (1/6), 12 %, more.
AWAKE_SHARE = 0.5
LIFETIME = 10 * YEAR


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise TypeError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def threshold(kind, corner):
    """Threshold magnitude of the stressed device in volts: the PMOS for NBTI, the NMOS for PBTI."""
    if kind not in CHI:
        raise KeyError(f"unknown BTI kind {kind!r}")
    if corner not in PROCESS:
        raise KeyError(f"unknown corner {corner!r}")
    nmos, pmos = PROCESS[corner]
    return THRESHOLD[pmos if kind == "nbti" else nmos][kind]


def stress(voltage, temperature, kind="nbti", corner=REFERENCE_CORNER):
    """K(V, T): gate overdrive and temperature factor of the shift, 0 where the device is off."""
    voltage = _number(voltage, "voltage")
    temperature = _number(temperature, "temperature")
    if temperature <= -273.15:
        raise ValueError(f"temperature {temperature} C is below absolute zero")
    overdrive = max(voltage - threshold(kind, corner), 0.0)
    return math.sqrt(overdrive) * math.exp(-ACTIVATION / (BOLTZMANN * (temperature + 273.15)))


def _prefactor():
    reference = stress(REFERENCE_VOLTAGE, REFERENCE_TEMPERATURE, "nbti", REFERENCE_CORNER)
    return REFERENCE_SHIFT / (reference * REFERENCE_TIME ** EXPONENT)


def equivalent_time(phases, kind="nbti", corner=REFERENCE_CORNER):
    """Seconds at the reference stress that age the device as much as the phases, each a tuple
    (seconds, gate voltage, temperature in C)."""
    reference = stress(REFERENCE_VOLTAGE, REFERENCE_TEMPERATURE, kind, corner)
    total = 0.0
    for seconds, voltage, temperature in phases:
        seconds = _number(seconds, "time")
        if seconds < 0:
            raise ValueError(f"negative stress time {seconds} s")
        total += seconds * (stress(voltage, temperature, kind, corner) / reference) ** (1.0 / EXPONENT)
    return total


def shift(phases, kind="nbti", corner=REFERENCE_CORNER):
    """Threshold shift magnitude in volts after the stress phases."""
    reference = stress(REFERENCE_VOLTAGE, REFERENCE_TEMPERATURE, kind, corner)
    seconds = equivalent_time(phases, kind, corner)
    return CHI[kind] * _prefactor() * reference * seconds ** EXPONENT


def cell_shifts(vvdd, corner, lifetime=LIFETIME, vdd=REFERENCE_VOLTAGE, temperature=REFERENCE_TEMPERATURE,
                awake_share=AWAKE_SHARE):
    """(PMOS, NMOS) shifts in volts of a cell that holds one value for its whole life.

    The on pull-up takes NBTI and the on pull-down of the other half PBTI, at |Vgs| = vdd while
    awake and vvdd while drowsy.
    """
    lifetime = _number(lifetime, "lifetime")
    awake_share = _number(awake_share, "awake share")
    if not 0.0 <= awake_share <= 1.0:
        raise ValueError(f"awake share {awake_share} is outside 0 to 1")
    phases = [(lifetime * awake_share, vdd, temperature), (lifetime * (1.0 - awake_share), vvdd, temperature)]
    return shift(phases, "nbti", corner), shift(phases, "pbti", corner)
