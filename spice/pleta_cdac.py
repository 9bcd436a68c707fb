#!/usr/bin/env python3
"""Write pleta_cdac.spice, one side of the binary-weighted unit-capacitor DAC."""

from pathlib import Path

BITS = 10
UNIT = "cap_cmim w=1.14u l=1.14u"
ROW, ROW_OHMS = 16, 10
MIN_N, MIN_P = 0.15, 0.3

# bit cell widths at the MSB, scaled down with the bit weight
SWITCH_N_MSB, SWITCH_P_MSB = 8.0, 16.0
DRIVER_N_MSB, DRIVER_P_MSB = 1.0, 2.0

# Without the row resistors, 1024 units each behind the kit's 55 mOhm hang on
# one floating node, and ngspice loses charge from it at a rate set by the
# time step. A held plate at 1.1 V fell 2 mV in 8 us with 10 ns steps and
# 0.4 mV with 2 ns steps, and not at all as one large unit. In rows of 16
# behind 10 Ohm the drift stays under 20 uV.
ROWS = [
    "* Units are strapped in rows of 16, and each row reaches TOP through its",
    "* own via and strap, estimated at 10 Ohm.",
]

SIZING = [
    "* Bit switches are sized for sampling settling at ss_cold with VS at",
    "* 0.5 V, drivers for DAC settling with the MSB driver under 35 kOhm.",
    "* Both scale with the bit weight down to the minimum width.",
]


def width(msb, minimum, bit):
    return max(minimum, msb * 2 ** (bit - (BITS - 1)))


def um(value):
    return f"{value:.3g}u"


def bit_cell(bit):
    plate = f"BP{bit}"
    data = f"DB{bit}"
    switch_n = um(width(SWITCH_N_MSB, MIN_N, bit))
    switch_p = um(width(SWITCH_P_MSB, MIN_P, bit))
    driver_n = um(width(DRIVER_N_MSB, MIN_N, bit))
    driver_p = um(width(DRIVER_P_MSB, MIN_P, bit))
    return [
        f"* bit {bit}",
        f"XS{bit}N VS SMPB {plate} VSS sg13_lv_nmos w={switch_n} l=0.3u ng=1",
        f"XS{bit}P VS SMPB_N {plate} VDDA sg13_lv_pmos w={switch_p} l=0.13u ng=1",
        f"XD{bit}P {plate} {data} RAILP VDDA sg13_lv_pmos w={driver_p} l=0.13u ng=1",
        f"XD{bit}N {plate} {data} RAILN VSS sg13_lv_nmos w={driver_n} l=0.13u ng=1",
        f"XW{bit} {plate} VSS cparasitic c={1 + 0.15 * 2 ** bit:.4g}f",
    ]


def enables():
    bits = range(BITS)
    enable_p = sum(width(DRIVER_P_MSB, MIN_P, bit) for bit in bits)
    enable_n = sum(width(DRIVER_N_MSB, MIN_N, bit) for bit in bits)
    return [
        "* Driver enables are shared by the bits and as wide as all bit drivers",
        "* together. While sampling both rails float and every bottom plate sits",
        "* at VS, so the drivers that join plates through a rail carry no current.",
        "* DB swings on the 1.2 V logic supply, which holds a driver PMOS off",
        "* from VREF down to a 1.08 V supply.",
        f"XEP RAILP SMPB VREF VDDA sg13_lv_pmos w={um(enable_p)} l=0.13u ng=1",
        f"XEN RAILN SMPB_N VSS VSS sg13_lv_nmos w={um(enable_n)} l=0.13u ng=1",
    ]


def unit_array():
    plates = [(f"B{bit}", f"BP{bit}", 2 ** bit) for bit in reversed(range(BITS))] + [("D", "BPD", 1)]
    units = [(name, plate, index) for name, plate, count in plates for index in range(count)]
    lines = []
    for first in range(0, len(units), ROW):
        row = first // ROW
        lines.append(f"RROW{row} TOP ROW{row} {ROW_OHMS}")
        lines += [f"XC{name}_{index} ROW{row} {plate} {UNIT}" for name, plate, index in units[first:first + ROW]]
    return lines


def netlist():
    ports = "TOP VS " + " ".join(f"DB{bit}" for bit in reversed(range(BITS)))
    lines = [
        "* written by pleta_cdac.py, do not edit",
        "",
        f".subckt pleta_cdac {ports} SMPB SMPB_N VREF VDDA VSS",
        "",
        "* wire loads on the top plate, the sampling bus and the driver rails",
        "XWTOP TOP VSS cparasitic c=40f",
        "XWVS VS VSS cparasitic c=30f",
        "XWRP RAILP VSS cparasitic c=20f",
        "XWRN RAILN VSS cparasitic c=20f",
        "",
    ]
    lines += enables()
    lines += [""] + SIZING
    for bit in reversed(range(BITS)):
        lines += [""] + bit_cell(bit)

    lines += [
        "",
        "* dummy unit, sampled with the array and then held at VSS",
        f"XSDN VS SMPB BPD VSS sg13_lv_nmos w={um(MIN_N)} l=0.3u ng=1",
        f"XSDP VS SMPB_N BPD VDDA sg13_lv_pmos w={um(MIN_P)} l=0.13u ng=1",
        f"XEDN BPD SMPB_N VSS VSS sg13_lv_nmos w={um(MIN_N)} l=0.13u ng=1",
        "XWD BPD VSS cparasitic c=1.15f",
    ]

    lines += ["", "* unit array"] + ROWS + unit_array()

    lines += ["", ".ends pleta_cdac", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_name("pleta_cdac.spice").write_text(netlist())
