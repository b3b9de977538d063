# ------------------------------------------------------------------------------
# ramp.py                    ramp run vectors and window charge rows
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from clampcap.method import charge, kit, rawfile, runner


@dataclass(frozen=True)
class Vectors:
    time:    np.ndarray              # s
    voltage: np.ndarray              # V, pin
    current: np.ndarray              # A, into the pin
    stage:   np.ndarray | None       # V, first stage output; None without one


def read_vectors(path, pin):
    """The vectors of one ramp raw file; the source current runs out of the pin."""
    plot = rawfile.read_plot(path)
    stage = plot[f"v(xcell.{pin.stage})"].real if pin.domain == "core" else None
    return Vectors(plot["time"].real, plot[f"v({pin.pin})"].real,
                   -plot["i(vpin)"].real, stage)


def measure(path, pin, corner, output, thresholds):
    """Window charge rows of both edges of one ramp raw file."""
    vectors = read_vectors(path, pin)
    stage = None
    if vectors.stage is not None:
        stage = (vectors.stage, *kit.swing(pin.stage_domain, corner))
    low, high = kit.swing(pin.domain, corner)
    extra = output.extra
    rows = []
    for edge, start, stop in (("rise", 0.0, extra["fall_start"]),
                              ("fall", extra["fall_start"], extra["tstop"])):
        result = charge.window_charge(vectors.time, vectors.voltage, vectors.current,
                                      low, high, edge, start=start, stop=stop,
                                      lower_pct=thresholds[0], upper_pct=thresholds[1],
                                      stage=stage)
        rows.append(dict(edge=edge, slew_ns=extra["slew_ns"],
                         capacitance_ff=result.capacitance_ff,
                         static_ff=result.static_ff, miller_ff=result.miller_ff,
                         miller_note=result.miller_note, charge_fc=result.charge_fc,
                         delta_v=result.delta_v, open_ns=result.open_time * 1e9,
                         close_ns=result.close_time * 1e9,
                         t50_ns=(result.t50 * 1e9 if result.t50 is not None else None),
                         points=int(vectors.time.size)))
    return rows


def crossing_check(pin, corner, thresholds):
    """Fail a run, before it is cached, where a ramp misses a threshold."""
    def check(deck, folder):
        for output in deck.outputs:
            try:
                measure(folder / output.raw, pin, corner, output, thresholds)
            except charge.ChargeError as error:
                raise runner.RunError(deck.name, f"{output.raw}: {error}") from None
    return check
