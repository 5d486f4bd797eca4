import sys

from phasor.agreement import AgreementError, compare, read_figures, state_figures

USAGE = "usage: python3 benches/agreement.py FUNCTION_LOG SP_LOG (each a post.log of signoff sim)"


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit(USAGE)
    function_log, sp_log = arguments
    try:
        transient = state_figures(read_figures(function_log), function_log)
        reference = state_figures(read_figures(sp_log), sp_log)
        result = compare(transient, reference)
    except AgreementError as error:
        raise SystemExit(str(error)) from None
    print("state  gain dB (function, sp, difference)  phase deg (function, sp, difference)")
    for state in range(len(result["gain"])):
        print(
            f"{state:5d}  {transient[0][state]:7.3f} {reference[0][state]:7.3f} {result['gain'][state]:+7.3f}"
            f"          {transient[1][state]:8.2f} {reference[1][state]:8.2f} {result['phase'][state]:+7.2f}"
        )
    gain, gain_state = result["worst_gain"]
    phase, phase_state = result["worst_phase"]
    print(f"worst_gain_difference_db = {gain:+.3f}")
    print(f"worst_gain_difference_state = {gain_state}")
    print(f"worst_phase_difference_deg = {phase:+.3f}")
    print(f"worst_phase_difference_state = {phase_state}")


if __name__ == "__main__":
    main(sys.argv[1:])
