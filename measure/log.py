# Values printed in an ngspice log

import re


def logged_value(text, name):
    # print writes 'name = value', with the plot's name in front for vectors of an analysis
    found = re.findall(rf"(?m)^(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise ValueError(f"the log has no line '{name} = ...'")
    try:
        return float(found[-1])
    except ValueError:
        raise ValueError(f"the log's value of {name} is not a number: {found[-1]!r}") from None
