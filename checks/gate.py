"""The command-line tail every gate shares: print the verdict and its
reasons, and turn it into the exit code (0 pass, 1 fail)."""


def report(title, result, details=()):
    print(f"{title}: {result['verdict'].upper()}")
    for line in [*details, *result["problems"]]:
        print(f"  {line}")
    return 0 if result["verdict"] == "pass" else 1
