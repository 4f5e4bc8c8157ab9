import sys

from rajtik.duty import duty_cycle_pct
from rajtik.post import environment, run_file
from rajtik.waveform import read_wrdata, vector


def measure(vectors, name, vdd, path):
    values = vector(vectors, name, path)
    try:
        return duty_cycle_pct(vectors["time"], values, vdd)
    except ValueError as error:
        raise ValueError(f"{path}: {name}: {error}") from None


def main():
    try:
        text = environment("SIGNOFF_VDD")
        try:
            vdd = float(text)
        except ValueError:
            raise ValueError(f"SIGNOFF_VDD is not a number: {text}") from None
        path = run_file("obuf.dat")

        vectors = read_wrdata(path)
        duty_p = measure(vectors, "outp", vdd, path)
        duty_n = measure(vectors, "outn", vdd, path)
    except ValueError as error:
        print(f"duty_post: {error}", file=sys.stderr)
        return 1

    print(f"duty_pct = {duty_p:.3f}")
    print(f"duty_pct = {duty_n:.3f}")
    print(f"duty_p_pct = {duty_p:.3f}")
    print(f"duty_n_pct = {duty_n:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
