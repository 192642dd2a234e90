def logical_lines(text):
    """The lines of a netlist, each '+' continuation joined to the line before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def without_comments(text):
    """The text with each line's ';' comment cut off, as the hand-written cells use them."""
    return "\n".join(line.split(";")[0].rstrip() for line in text.splitlines())


def subcircuit_names(lines):
    """The lowercase names of the subcircuits that logical lines define."""
    return {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")}
