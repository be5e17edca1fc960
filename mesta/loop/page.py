# Generated pages of the loop module

def write_or_check(output, text, check, command, label):
    """Write a generated page, or with check compare it with the committed one; the exit code of the generator"""
    if check:
        if not output.is_file() or output.read_text() != text:
            print(f"{output} is stale; run {command}")
            return 1
        print(f"{output} is up to date")
        return 0
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"{label}wrote {output}")
    return 0
