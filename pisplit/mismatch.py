# ---------------------------------------------------------------------------
# mismatch.py         threshold and resistor sigma from the kit
# ---------------------------------------------------------------------------

import math

# Matching constants of the kit (V um and um), models_global.spice
MM_NFET      = 3.356e-3
MM_NFET_LVT  = 5.456e-3
MM_PFET      = 5.856e-3
MM_RES_BODY  = 2.060e-2
MM_RES_HEAD  = 6.300e-2
BODY_SHEET   = 325.0       # ohm per square of the body at tt
HEAD_SHEET   = 345.8       # ohm per square of a head
MM_CMIM      = 4.7e-3      # cap_mim_m3_1, relative, um (sw_mm_cmim)

# ---------------------------------------------------------------------------
# Mismatch of one device
# ---------------------------------------------------------------------------

def vth_sigma(model, length, width):
    """One sigma of the threshold offset, as the kit's delvto expressions."""
    area = length * width
    if model == "nfet_01v8":
        shape = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                 * (0.001 * 56 / area + 0.999))
        return MM_NFET / math.sqrt(area) * shape
    if model == "nfet_01v8_lvt":
        return MM_NFET_LVT / math.sqrt(area)
    if model == "pfet_01v8":
        return MM_PFET / math.sqrt(area)
    raise ValueError(f"no matching constant for the model {model!r}")


def resistor_sigma(width, length):
    """Relative sigma of one res_high_po unit (body and one head) and the
    body's share of its resistance, as the kit's rbody and rhead models."""
    body_width, body_length = width - 0.001, length + 0.247
    head_width = body_width + 0.1558
    body = BODY_SHEET * body_length / body_width
    head = HEAD_SHEET / head_width
    sigma = math.hypot(body * MM_RES_BODY / math.sqrt(body_width * body_length),
                       head * MM_RES_HEAD / math.sqrt(head_width))
    return sigma / (body + head), body / (body + head)


def mim_sigma(width, length):
    """Relative sigma of one cap_mim_m3_1 unit."""
    return MM_CMIM / math.sqrt(width * length)
