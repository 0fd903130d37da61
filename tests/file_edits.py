# Garbling edits of a test project

def remove(path):
    def edit(project):
        (project / path).unlink()
    return edit


def replace(path, text):
    def edit(project):
        (project / path).write_text(text)
    return edit


def substitute(path, old, new, count=-1):
    def edit(project):
        target = project / path
        target.write_text(target.read_text().replace(old, new, count))
    return edit
