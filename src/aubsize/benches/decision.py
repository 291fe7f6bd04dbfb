from ..sizing.decision import COLUMNS, EDGE_NS, TABLE, deck, measure, timing
from . import main_guard, read_table, run_folder, supply


def main():
    def run():
        data = read_table(run_folder() / TABLE, COLUMNS)
        return measure(data, supply(), timing()[0] * 1e-9)
    main_guard(run)


if __name__ == "__main__":
    main()
