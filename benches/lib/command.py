import subprocess


def run_logged(command, log, minutes, error, **options):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60 * minutes, **options)
    except FileNotFoundError:
        raise error(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise error(f"{' '.join(map(str, command[:2]))} ran past {minutes} minutes") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise error(f"{' '.join(map(str, command[:2]))} failed with exit {result.returncode}, see {log}")
    return result.stdout
