"""The loops testbenches: double injection at every finger source and in the modes of each TIA, and the driving points.

Run as `python3 -m malor.loops_deck FOLDER` to write the decks into FOLDER (by default benches/). Each deck runs one
return network in one or both ranges; they differ in nothing else, so they are written from one text.
"""

import sys
from pathlib import Path

DECKS = {
    # name: (return network, range settings, holds the return paths alone, title's tail)
    "loops": ("single", "0", True, "high range, single return"),
    "loops_lo": ("single", "1", False, "low range, single return"),
    "loops_split": ("split", "0 1", False, "both ranges, split return"),
}
SIDES = [f"{side}{finger}" for side in "mr" for finger in range(1, 9)]

TITLE = "MALOR inter-finger loop gains by double injection at single breaks and in modes, driving points, {tail}"

CONTROL = """* The low range sets rng to the supply and raises the mean photocurrent to 100 uA.
op
let rail = v(vdd)
set supply = "$&rail"
destroy all

foreach setting {settings}
  set range = hi
  if $setting > 0
    set range = lo
  end
  let level = $setting * $supply
  let mean = 10u + $setting * 90u
  alter vrng dc = $&level
  alter imean_{net} dc = $&mean

  foreach net {net}

    * SINGLE BREAKS
    * Both sweeps run to 100 GHz because the current run is also the source node's driving point.
    foreach break m1 m2 m3 m4 m5 m6 m7 m8 r1 r2 r3 r4 r5 r6 r7 r8
      alter v{{$net}}_{{$break}} acmag=1
      ac dec 300 10meg 100g
      let v_return = v(n{{$net}}_{{$break}})
      let v_forward = v(d{{$net}}_{{$break}})
      let i_break = i(v{{$net}}_{{$break}})
      wrdata loops_{{$range}}_{{$net}}_{{$break}}_v.txt v_return v_forward i_break
      destroy all
      alter v{{$net}}_{{$break}} acmag=0
      alter i{{$net}}_{{$break}} acmag=1
      ac dec 300 10meg 100g
      let v_return = v(n{{$net}}_{{$break}})
      let v_forward = v(d{{$net}}_{{$break}})
      let i_break = i(v{{$net}}_{{$break}})
      wrdata loops_{{$range}}_{{$net}}_{{$break}}_i.txt v_return v_forward i_break
      destroy all
      alter i{{$net}}_{{$break}} acmag=0
    end

    * MODES
    * Orthonormal cosine patterns over the eight breaks of one TIA; the sums give the modal voltages and currents.
    foreach tia m r
      foreach mode 0 1 2 3 4 5 6 7
        let norm = 0
        foreach finger 1 2 3 4 5 6 7 8
          let norm = norm + cos(pi * $mode * ($finger - 0.5) / 8)^2
        end
        set norm = "$&norm"
        foreach kind v i
          foreach finger 1 2 3 4 5 6 7 8
            let weight = cos(pi * $mode * ($finger - 0.5) / 8) / sqrt($norm)
            alter {{$kind}}{{$net}}_{{$tia}}{{$finger}} acmag=$&weight
          end
          ac dec 300 10meg 40g
          let v_return = 0 * v(n{{$net}}_{{$tia}}1)
          let v_forward = 0 * v(n{{$net}}_{{$tia}}1)
          let i_break = 0 * v(n{{$net}}_{{$tia}}1)
          foreach finger 1 2 3 4 5 6 7 8
            let weight = cos(pi * $mode * ($finger - 0.5) / 8) / sqrt($norm)
            let v_return = v_return + weight * v(n{{$net}}_{{$tia}}{{$finger}})
            let v_forward = v_forward + weight * v(d{{$net}}_{{$tia}}{{$finger}})
            let i_break = i_break + weight * i(v{{$net}}_{{$tia}}{{$finger}})
          end
          wrdata loops_{{$range}}_{{$net}}_{{$tia}}_mode{{$mode}}_{{$kind}}.txt v_return v_forward i_break
          destroy all
          foreach finger 1 2 3 4 5 6 7 8
            alter {{$kind}}{{$net}}_{{$tia}}{{$finger}} acmag=0
          end
        end
      end
    end

    * INPUT DRIVING POINTS
    alter izin_{{$net}} acmag=1
    ac dec 300 10meg 100g
    let z = v(iin_{{$net}})
    wrdata loops_{{$range}}_{{$net}}_iin.txt z
    destroy all
    alter izin_{{$net}} acmag=0
    alter izdum_{{$net}} acmag=1
    ac dec 300 10meg 100g
    let z = v(xafe_{{$net}}.idum)
    wrdata loops_{{$range}}_{{$net}}_idum.txt z
    destroy all
    alter izdum_{{$net}} acmag=0
  end
end
.endc
.end
"""


def netlist(net, returns):
    lines = [".include ../cells/malor_afe.spice", f".include lib/return_{net}.spice"]
    if returns:
        lines.append(".include lib/return_path.spice")
    lines += [".include lib/limiter_input.spice", ".include lib/photodiode.spice", "",
              "vdd vdd 0 {vdd}", "vpd vpd 0 {vdd}", "vrng rng 0 0", "",
              f"* {net.upper()} RETURN",
              f"xafe_{net} iin_{net} outp_{net} outn_{net} rngpin_{net} iref_{net} vdd 0 vpd ctl_{net} up_{net} "
              f"down_{net} " + " ".join(f"d{net}_{side}" for side in SIDES) + " malor_afe",
              f"rrng_{net} rng rngpin_{net} 1k",
              f"iiref_{net} vdd iref_{net} 20u",
              f"rirefpar_{net} vdd iref_{net} 1meg",
              f"xpd_{net} vpd iin_{net} photodiode",
              f"imean_{net} vpd iin_{net} dc 10u",
              f"xlim_{net} outp_{net} outn_{net} 0 limiter_input"]
    for tia, name in (("m", "main"), ("r", "replica")):
        lines.append(f"xret_{net}_{tia} " + " ".join(f"n{net}_{tia}{finger}" for finger in range(1, 9))
                     + f" 0 return_{net}_{name}")
    for side in SIDES:
        lines += [f"v{net}_{side} d{net}_{side} n{net}_{side} dc 0 ac 0", f"i{net}_{side} 0 n{net}_{side} dc 0 ac 0"]
    lines += [f"izin_{net} 0 iin_{net} dc 0 ac 0", f"izdum_{net} 0 xafe_{net}.idum dc 0 ac 0"]
    if returns:
        lines += ["", "* RETURN PATHS ALONE, 1 A TEST CURRENT",
                  "xq_single q_single 0 return_path scale=1", "iq_single 0 q_single dc 0 ac 1",
                  "xq_split q_split 0 return_path scale=2", "iq_split 0 q_split dc 0 ac 1"]
    return lines


def saves(net, returns):
    def probes(side):
        return " ".join(f"v(n{net}_{side}{finger}) v(d{net}_{side}{finger}) i(v{net}_{side}{finger})"
                        for finger in range(1, 9))
    lines = ["set wr_singlescale", "set wr_vecnames", f"save {probes('m')}", f"save {probes('r')}",
             f"save v(iin_{net}) v(xafe_{net}.idum)"]
    if not returns:
        return lines + ["save v(vdd)", ""]
    return lines + ["save v(q_single) v(q_split) v(vdd)", "", "* RETURN PATHS", "ac dec 300 1g 100g",
                    "let z_single = v(q_single)", "let z_split = v(q_split)",
                    "wrdata loops_return.txt z_single z_split", "destroy all", ""]


def deck(name):
    net, settings, returns, tail = DECKS[name]
    lines = [TITLE.format(tail=tail), "* Generated by `python3 -m malor.loops_deck` (malor/loops_deck.py); edit that, not this file"]
    lines += netlist(net, returns) + ["", ".control"] + saves(net, returns)
    return "\n".join(lines) + "\n" + CONTROL.format(settings=settings, net=net)


def main(folder):
    for name in DECKS:
        (Path(folder) / f"{name}.sp").write_text(deck(name))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "benches")
