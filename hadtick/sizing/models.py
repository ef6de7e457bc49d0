"""One corner of the kit's combined library as plain includes."""

import re
from pathlib import Path


def section(kit, corner):
    """The .param and .include lines of one .lib section, with absolute paths.

    ngspice reads the whole library file for a .lib card, which costs some 3 s a run against
    0.2 s for the section's own includes, so decks that run many times take these lines.
    """
    path = Path(kit.library_combined)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"can't read {path}: {error}") from None

    lines, inside, found = [], False, False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not inside:
            if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == corner.lower():
                inside = found = True
            continue
        if not line or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".endl":
            inside = False
        elif keyword == ".param":
            lines.append(line)
        elif keyword in (".include", ".inc") and len(words) == 2:
            included = path.parent / words[1].strip("\"'")
            lines.append(f'.include "{included}"')
        else:
            raise ValueError(f"{path}:{number}: can't read {line[:60]!r} in section {corner}")
    if not found:
        raise ValueError(f"{path} has no section {corner!r}")
    if inside:
        raise ValueError(f"{path}: section {corner} has no .endl")
    if not any(re.match(r"\.include", line) for line in lines):
        raise ValueError(f"{path}: section {corner} includes no model")
    return "\n".join(lines) + "\n"
