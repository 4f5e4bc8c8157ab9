import sys

from rajtik.bands import min_overlap_pct, read_band_table, read_figures
from rajtik.post import run_file


def check_inside(name, value, low, high, source):
    if not low < value < high:
        raise ValueError(
            f"{source}: {name} = {value:g} lies outside its band's window ends "
            f"{low:g}..{high:g} MHz")


def main():
    try:
        path = run_file("run.log")
        with open(path) as handle:
            text = handle.read()

        low, high = read_band_table(text, 8, path)
        try:
            overlap, _ = min_overlap_pct(low, high)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None

        # vtl and vth lie inside the window, so bands 0 and 7 must reach them
        ladder = read_figures(text, ["f_b0_vtl_mhz", "f_b7_vth_mhz"], path)
        check_inside("f_b0_vtl_mhz", ladder["f_b0_vtl_mhz"], low[0], high[0], path)
        check_inside("f_b7_vth_mhz", ladder["f_b7_vth_mhz"], low[7], high[7], path)
    except ValueError as error:
        print(f"osc_post: {error}", file=sys.stderr)
        return 1

    print(f"f_low_mhz = {low[0]:.3f}")
    print(f"f_high_mhz = {high[-1]:.3f}")
    print(f"overlap_min_pct = {overlap:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
