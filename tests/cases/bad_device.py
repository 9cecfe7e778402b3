import hdl21 as h

NAME = "case_bad_device"
PORTS = ["A", "Y"]
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT"}


def schematic():
    @h.module
    class case_bad_device:
        A = h.Input()
        Y = h.Output()
        VDD, VSS = h.Inouts(2)
        r = h.Resistor(r=1000)(p=Y, n=A)

    return case_bad_device
