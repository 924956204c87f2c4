import os

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def spice_environment(run_dir):
    """The environment for ngspice: signoff's own set-up when it runs the bench, else the same lines by hand."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" in env:
        return env
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    pdk = env.get("PDK_ROOT")
    if pdk:
        lines += [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    (run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")
    env["SPICE_USERINIT_DIR"] = str(run_dir)
    return env
