"""Tables in the format that the decks write with wrdata (wr_singlescale, wr_vecnames)."""


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)
