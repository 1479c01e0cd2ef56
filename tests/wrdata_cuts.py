# ----------------------------------------------------------------------------
# wrdata_cuts.py   ngspice data files cut inside their last row
# ----------------------------------------------------------------------------
# A file cut inside its last field still parses (-1. or 1.2345e+0), and so
# does an exponent of e+100 cut to e+10. Every cut leaves the last line of
# the file as the line to be named.


def cut_in_field(text: str) -> str:
    text = text.rstrip()
    return text[:text.rfind(" ") + 4]


def cut_exponent(text: str) -> str:
    return text.rstrip()[:-1]


def cut_large_exponent(text: str) -> str:
    text = text.rstrip()
    return text[:text.rfind(" ") + 1] + "1.00000000e+10"


def no_final_newline(text: str) -> str:
    return text[:-1]


def no_final_space(text: str) -> str:
    return text.rstrip() + "\n"


CUTS = (cut_in_field, cut_exponent, cut_large_exponent, no_final_newline,
        no_final_space)


def last_line(text: str) -> int:
    return len(text.splitlines())
