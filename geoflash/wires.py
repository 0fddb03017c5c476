"""Wire setting of the decks."""

import os

# the sampling network and the interpolator output carry doubled wire loads in place of a
# layout; circuits/wires.sp applies the setting to those nets alone
WIRE = 2.0


class WireError(ValueError):
    pass


def setting(environ=None):
    """The run's wire setting: signoff's `wire` parameter (`--at wire=1`) where it sets one, else WIRE."""
    environ = os.environ if environ is None else environ
    text = environ.get("SIGNOFF_WIRE", "").strip()
    if not text:
        return WIRE
    try:
        value = float(text)
    except ValueError:
        raise WireError(f"SIGNOFF_WIRE is not a number: {text!r}") from None
    if not value > 0:
        raise WireError(f"SIGNOFF_WIRE must be positive, not {text}")
    return value
