# ----------------------------------------------------------------------------
# corners.py : corner names and profile corners
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    process: str
    supply: float
    temperature: float

    @property
    def name(self):
        return name(self.process, self.supply, self.temperature)


def name(process, supply, temperature):
    """Corner names in the kits' own style, e.g. tt_027C_1v80 and tt_n40C_0v61."""
    degrees = round(temperature)
    if abs(degrees - temperature) > 1e-9:
        raise ValueError(f"temperature {temperature} C is not a whole degree")
    degrees_text = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    hundredths = round(supply * 100)
    if supply <= 0 or abs(hundredths - supply * 100) > 1e-6:
        raise ValueError(f"supply {supply} V is not a positive multiple of 10 mV")
    return f"{process}_{degrees_text}C_{hundredths // 100}v{hundredths % 100:02d}"


def parse(text):
    found = re.fullmatch(r"([a-z]{2})_(?:n(\d{2,3})|(\d{3}))C_(\d+)v(\d{2})", text)
    if not found:
        raise ValueError(f"'{text}' is not a corner name such as tt_027C_1v80")
    temperature = -int(found[2]) if found[2] else int(found[3])
    return Corner(found[1], int(found[4]) + int(found[5]) / 100, temperature)
