"""CPU seconds recorded by /usr/bin/time -f '%U %S'."""


class CpuError(ValueError):
    pass


def read_cpu(text):
    """Return user plus system seconds; a failed command's record does not parse."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise CpuError(f"cpu record is not one line: {lines!r}")
    try:
        user, system = (float(field) for field in lines[0].split())
    except ValueError as error:
        raise CpuError(f"cpu record unreadable: {lines[0]!r}") from error
    return user + system
