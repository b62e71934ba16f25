# ------------------------------------------------------------------------------------------------
# model/lane_eye.py: the model's eye on given bits, as the lane measures it
# ------------------------------------------------------------------------------------------------
import numpy as np

from model import measure
from model.link import UI


def eye_on_bits(link, bits, first, last):
    """(width UI, height mV, flight delay s) of the model's waveform at the sampler input for the
    bits sent from t = 0, measured as bench/lane.py measures the transistor waveform: the flight
    delay by correlation over all bits, then measure.eye over bits[first:last]."""
    symbols = 2 * np.asarray(measure._bits(bits, "bits")) - 1
    t, v = link.waveform(symbols)
    d = measure.flight_delay(t, v, bits)
    t_eye0 = d + (first + 0.5) * UI
    width, height = measure.eye(t, v, t_first_bit=t_eye0, ui=UI, bits=list(bits[first:last]))
    return width, height, d
