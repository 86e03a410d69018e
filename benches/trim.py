"""Production trim at 27 C and 1.8 V of the corner's process, then the response at the corner."""

from etalif import channel, trim


def main():
    count, done, overflow, fail, t, v = channel.testmode("trim_testmode", at_production=True)
    code = trim.pick_code(count, done=done, overflow=overflow, fail=fail)

    codes = [code] + [7] * (code != 7)
    response, operating_point = channel.ac("trim_ac", codes, at_production=False, operating_point=True)
    trimmed = channel.edge_figures(*response[code])
    untrimmed = channel.edge_figures(*response[7])

    noise = channel.noise_figures(*channel.noise("trim_noise", code))
    channel.print_figures(operating_point | noise | {
        "edge_mhz": trimmed["edge_mhz"],
        "atten_8mhz_db": trimmed["atten_8mhz_db"],
        "edge_untrimmed_mhz": untrimmed["edge_mhz"],
        "trim_count": count,
        "trim_code": code,
    })


if __name__ == "__main__":
    channel.run_bench(main, "trim")
