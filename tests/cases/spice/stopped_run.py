"""A run that a test stops with SIGTERM: two long decks and a session with a long step."""

import sys
from pathlib import Path

from aspen_bounce.spice import Deck, Runner, SessionTask, stop_on_sigterm

CASES = Path(__file__).parent


class LongStep:
    def run(self, step):
        return step("tran 1f 1m 0 1f\nmeas tran vmax max v(out)\necho \"vmax = $&vmax\"", ["vmax"])


def flow():
    long = (CASES / "rc_long.sp").read_text()
    return (yield [Deck("rc/long/1", long, ["vmax"]), Deck("rc/long/2", long.replace("1k", "2k"), ["vmax"]),
                   SessionTask("rc/session", Deck("rc/session", (CASES / "session_rc.sp").read_text(), []),
                               LongStep())])


if __name__ == "__main__":
    stop_on_sigterm()
    folder = Path(sys.argv[1])
    runner = Runner(cache_dir=folder / "cache", run_dir=folder / "run", workers=3, log=lambda line: None)
    try:
        with runner:
            runner.drive({"long": flow()})
    except KeyboardInterrupt:
        sys.exit(130)
