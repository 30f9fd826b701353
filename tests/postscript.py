import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(module, work, *args, env=None, timeout_s=120):
    """A post script as signoff runs it: python3 from the project's root, SIGNOFF_DIR set to the run's folder."""
    env = dict(os.environ, SIGNOFF_DIR=str(work)) if env is None else env
    return subprocess.run(["python3", "-m", module, *args], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=timeout_s)


def printed(stdout):
    """The figures a post script printed as 'name = number'; a name printed twice fails."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M):
        assert name not in found, f"{name} printed twice"
        found[name] = float(value)
    return found
