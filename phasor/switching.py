import numpy as np


def switching_figures(time, collectors, x_nodes, ce_emitters, settled):
    """Worst VGA voltages over a switching transient, after the start-up settles.

    collectors holds every node a unit's collector can sit on, x_nodes the CB emitter nodes and
    ce_emitters the emitters of the CE transistors under them, one column each, in the same order
    as x_nodes. The unit VCE is bounded by the highest collector node less the lowest x node.
    """
    time = np.asarray(time, dtype=float)
    collectors = np.atleast_2d(np.asarray(collectors, dtype=float).T).T
    x_nodes = np.asarray(x_nodes, dtype=float)
    ce_emitters = np.asarray(ce_emitters, dtype=float)
    if x_nodes.shape != ce_emitters.shape:
        raise ValueError("every x node needs the emitter of its CE transistor")
    keep = time > settled
    if np.count_nonzero(keep) < 2:
        raise ValueError("the transient ends before the start-up settles")
    lowest_x = np.min(x_nodes[keep], axis=1)
    unit = np.max(collectors[keep], axis=1) - lowest_x
    ce = np.min(x_nodes[keep] - ce_emitters[keep], axis=1)
    kept = time[keep]
    return {
        "vce_max_v": float(np.max(unit)),
        "vce_min_v": float(np.min(ce)),
        "x_min_v": float(np.min(lowest_x)),
        "vce_max_at": float(kept[np.argmax(unit)]),
        "vce_min_at": float(kept[np.argmin(ce)]),
    }
