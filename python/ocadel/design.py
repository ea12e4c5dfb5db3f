"""Loop scaling and element values."""
from dataclasses import dataclass

FULL_SCALE_V = 0.4          # differential DAC level of one unit, and the input full scale
STATE1_V = 0.15             # first integrator, volts differential per unit
STATE2_V = 0.075            # second integrator and quantizer input, volts per unit
C1_F = 8.1e-12
C2_F = 4.0e-12
NTF = (1.0, -2.0, 1.0)      # (1 - z^-1)^2
EXCESS_DELAY = 0.5          # retiming on the falling edge


@dataclass(frozen=True)
class Mode:
    name: str
    pin: int
    clock_hz: float
    bandwidth_hz: float

    @property
    def period_s(self):
        return 1.0 / self.clock_hz


MODES = {
    1: Mode("40 kHz", 1, 10.24e6, 40e3),
    0: Mode("10 kHz", 0, 2.56e6, 10e3),
}


def element_values(coefficients, mode):
    """Return the per-side element values for coefficients a1, a2, a3 with ideal integrators."""
    a1, a2, a3 = coefficients
    period = MODES[mode].period_s
    return {
        "Rin_ohm": FULL_SCALE_V * period / (STATE1_V * C1_F),
        "Rdac1_ohm": FULL_SCALE_V * period / (a1 * STATE1_V * C1_F),
        "Rint2_ohm": period * STATE1_V / (STATE2_V * C2_F),
        "Rfast_ohm": FULL_SCALE_V * period / (a2 * STATE2_V * C2_F),
        "Cff_F": a3 * STATE2_V * C2_F / FULL_SCALE_V,
    }
