"""Number formats shared by the schematic generators."""


def number(value):
    return ("%.4f" % value).rstrip("0").rstrip(".")


def junctions(width, fingers):
    """AD, AS, PD, PS of a MOS as the kit's symbol template computes them."""
    finger = width / fingers
    drain = int((fingers + 1) / 2)
    source = int((fingers + 2) / 2)
    return (number(drain * finger * 0.29), number(source * finger * 0.29),
            number(2 * drain * (finger + 0.29)), number(2 * source * (finger + 0.29)))
