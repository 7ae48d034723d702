* The cells of bench tone
* mixer_path, extracted by the project
