"""A bench's own cost: the CPU time (user + system) of its own process and of every process it
started and waited for (simulators, builds, nested benches), in minutes of one core.

Printed by a bench as `cpu_minutes = N` (cost_line); a figure under that name is judged only where
a row names it.
"""
import resource


def cpu_minutes():
    """CPU minutes (user + system) of this process and its waited-for children so far."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        use = resource.getrusage(who)
        total += use.ru_utime + use.ru_stime
    return total / 60


def cost_line():
    """The bench's cost line, `cpu_minutes = N` (four decimals: 6 ms)."""
    return f"cpu_minutes = {cpu_minutes():.4f}"
