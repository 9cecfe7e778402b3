import hdl21 as h

NAME = "arden_tap_1"
TAP = True


def schematic():
    @h.module
    class arden_tap_1:
        VDD, VSS = h.Inouts(2)

    return arden_tap_1
