import os
from pathlib import Path

from phasor.headroom import headroom_figures, parse_probes

STATES = 16


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    states = [parse_probes((run / f"headroom_state_{state}").read_text()) for state in range(STATES)]
    figures = headroom_figures(states)
    for name in ("vce_max_v", "vce_min_v", "veb_reverse_max_v"):
        print(f"{name} = {figures[name]:.4f}")
    vce, state, device = figures["worst_high"]
    print(f"note: highest VCE {vce:.3f} V in state {state} at {device}")
    vce, state, device = figures["worst_low"]
    print(f"note: lowest VCE {vce:.3f} V in state {state} at {device}")


if __name__ == "__main__":
    main()
